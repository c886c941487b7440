# Results

Written by `make results` from the table that `signoff run signoff/hibiscus.toml` left (build/signoff/hibiscus/spec/table.md), run on commit
cfccfc1 on 2026-12-25. Rows of the transistor benches are from the schematic
with the DAC array extracted from its layout; model rows come from the real-number model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|code - ideal code\| of eight DC inputs across +-0.75 V, at typical (transistors) | at most 24 | 6 | LSB | tt | 6 | 6 | met on the schematic |
| largest \|code - ideal code\| of eight DC inputs across +-0.75 V (transistors) | at most 24 | 7 | LSB | ff_hot | 6 | 7 | met on the schematic |
| residual comparator offset at Vcm after the start-up search, 20 mismatch seeds (transistors: comparator and controller) | at least -1, at most 1 | -0.32 | mV | ff_hot sample 18 | -0.32 | 0.3014 | met on the schematic |
| clock cycles from reset release to ready (transistors) | at most 80 | 53.268 | cycles | ss_cold | 53.264 | 53.268 | met on the schematic |
| largest distance of a code from the line fitted through the codes of eight DC inputs across +-0.75 V (transistors, extracted DAC) | at most 2 | 0.42829 | LSB | ss_cold | 0.000278 | 0.42829 | met on the schematic |
| largest code change of DC inputs under 30 mV p-p, 7 MHz, 1 ns-edge square ripple on the supply (transistors) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| power of the analog blocks from supply and reference while converting at 1 MS/s (transistors) | at most 180 | 62.729 | uW | tt | 62.729 | 62.729 | met on the schematic |
| largest \|DNL\| over 20 mismatch seeds at each corner, the worst of which the specification names (model, extracted DAC, the kit's capacitor statistics) | at most 0.8 | 0.3794 | LSB | ff_hot sample 3 | 0.09397 | 0.3794 | met on the schematic |
| largest \|INL\| over 20 mismatch seeds at each corner (model, extracted DAC) | at most 0.5 | 0.3479 | LSB | ff_hot sample 16 | 0.124 | 0.3479 | met on the schematic (stretch) |
| SNDR, near-Nyquist input at -0.5 dBFS, 1 MS/s (model; noise is an estimate from .noise) | at least 57 | 57.84 | dB | ff_hot | 57.84 | 59.32 | met on the schematic |
| SNDR, near-Nyquist input at -0.5 dBFS, 1 MS/s (model; noise is an estimate from .noise) | at least 59.5 | 57.84 | dB | ff_hot | 57.84 | 59.32 | missed on the schematic (stretch) |
| largest difference between model and transistor codes of the eight DC inputs | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| output bits unknown after reset in Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met |
| violations left by the detailed router | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 | 4.01 | ns | tt | 4.01 | 4.01 | met |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.116 | ns | tt | 0.116 | 0.116 | met |
| controller power from its OpenROAD flow at 14 MHz (reported) | no limit | 98.09 | uW | tt | 98.09 | 98.09 | measured (stretch) |
| largest change of the trimmed offset from common mode 0.4 V to 0.2, 0.1, 0.05 and 0 V, each trip searched (transistors, 20 seeds) | at most 0.3 | 0.23736 | mV | ff_hot sample 3 | 0.0037 | 0.23736 | met on the schematic |
| sigma of the trim code found over 20 seeds (a coarse check of the untrimmed spread against the trim range) | at most 6.4 | 6.9772 | codes | ss_cold, sigma of 20 samples | 4.3359 | 6.9772 | missed on the schematic |
| least top-plate voltage while converting (a DAC move must not send a top plate below ground) | at least -0.1 | -0.048977 | V | ff_hot | -0.048977 | -0.026416 | met on the schematic |
| top-plate difference held when reset falls (the bench sets the worst case, about 0.75 V) | at least 0.5 | 0.75 | V | ss_cold | 0.75 | 0.75 | met on the schematic |
| cal is high one cycle after reset falls mid-conversion | at least 0.9 | 1 | x vdd | ss_cold | 1 | 1 | met on the schematic |
| top-plate difference left at the first decision of the trim search after a reset at +0.75 V | at most 0.1 | 0.0034 | mV | ss_cold | 0.0034 | 0.0034 | met on the schematic |
| clock cycles from the second reset release to ready | at most 80 | 53.268 | cycles | ss_cold | 53.268 | 53.268 | met on the schematic |
| difference between the trim words found before and after the reset (the same word: the same residual offset as the start-up run) | at most 0 | 0 | codes | ss_cold | 0 | 0 | met on the schematic |
| largest \|code - ideal code\| of +0.75 V and -0.75 V converted after the reset | at most 24 | 6 | LSB | ss_cold | 6 | 6 | met on the schematic |
| change of the +0.75 V code between the conversions before and after the reset | at most 1 | 0 | LSB | ss_cold | 0 | 0 | met on the schematic |
| top-plate parasitic over the array's capacitance, p side, on the assembled node (extracted array, schematic switches and comparator) | at most 3 | 1.3113 | % | ff_hot | 1.1346 | 1.3113 | met on the schematic |
| top-plate parasitic over the array's capacitance, n side, on the assembled node (extracted array, schematic switches and comparator) | at most 3 | 1.3115 | % | ff_hot | 1.1003 | 1.3115 | met on the schematic |
| largest on-resistance of a sampling switch over vin 0 to 0.8 V (4.8 pF top plate) | at most 1000 | 854.04 | ohm | ss_cold | 490.75 | 854.04 | met on the schematic |
| settling of the top plate to 0.1 LSB after a full-scale input step, within the 2.5 T track phase | at most 178 | 48.219 | ns | ss_cold | 23.714 | 48.219 | met on the schematic |
| largest differential top-plate droop over 0.7 us of hold, inputs 0.775/0.025 V both ways, top plates at 0, 0.2, 0.4 V | at most 0.3 | 0.14877 | LSB | ff_hot | 0.0034933 | 0.14877 | met on the schematic |
| largest gate-source, gate-drain, drain-source or capacitor voltage of any device in the switches, over vdd of the corner | at most 1 | 1.0358 | V/V | ss_cold | 1.0213 | 1.0358 | missed on the schematic |
| hold leakage into a top plate at 0 V from its off devices (sampling switch, preamp cal switch and input gate), input 0.775 or 0.025 V, mean over 0.7 us | at most 3 | 2.3538 | nA | ff_hot | 0.058567 | 2.3538 | met on the schematic |
| supply power of both sampling switches at 1 MS/s | at most 15 | 0.34149 | uW | tt | 0.34149 | 0.34149 | met on the schematic |
| worst settling of the top plate to 0.1 LSB (0.156 mV) after any driver input edge | at most 25 | 11.503 | ns | ss_cold | 8.2773 | 11.503 | met on the schematic |
| supply and reference power of both sides' drivers at 1 MS/s, complementary codes | at most 15 | 2.0268 | uW | tt | 2.0268 | 2.0268 | met on the schematic |
| least top-plate voltage over the moves of a -0.75 V and a midscale conversion, both sides' drivers on the extracted array, vref through 50 ohm | at least -0.1 | -0.0045375 | V | ff_hot | -0.0045375 | -0.0011438 | met on the schematic |
| least differential DC gain at the trip, input common mode 0, 0.1, 0.2, 0.4 V, trim codes 0 and 63 | at least 8 | 9.8636 | V/V | ff_hot | 9.8636 | 14.931 | met on the schematic |
| least differential DC gain at the trip, as preamp_gain, at ff_hot with vdd 1.08 V | at least 8 | 8.3764 | V/V | ff_hot vdd=1.08 | 8.3764 | 8.3764 | met on the schematic |
| least output common mode over the same points | at least 0.15 | 0.22726 | V | ss_cold | 0.22726 | 0.24736 | met on the schematic |
| greatest output common mode over the same points | at most 0.3 | 0.24737 | V | ff_hot | 0.22736 | 0.24737 | met on the schematic |
| least source-drain voltage of the input pair over the same points | at least 0.2 | 0.22887 | V | ff_hot | 0.22887 | 0.39117 | met on the schematic |
| spread of the gain over input common mode 0 to 0.4 V, over its largest value, worse of trim codes 0 and 63 | at most 10 | 6.6522 | % | ff_hot | 1.6745 | 6.6522 | met on the schematic |
| least voltage across the tail (at input common mode 0.4 V) | at least 0.15 | 0.17026 | V | ss_cold | 0.17026 | 0.53615 | met on the schematic |
| input-referred trim step, (trip at code 63 - trip at code 0) / 63, common mode 0.4 V | at least 0.39, at most 0.7 | 0.67343 | mV | ff_hot | 0.42936 | 0.67343 | met on the schematic |
| smaller of the two trim reaches from code 32 to the end codes | at least 12.3 | 13.311 | mV | ss_cold | 13.311 | 20.875 | met on the schematic |
| error of the 31 -> 32 step against the mean step | at most 0.3 | 0.013586 | steps | ss_cold | 0.0040812 | 0.013586 | met on the schematic |
| shift of the trip while cal = 1, in trim steps (toward outp = 1) | at least 0.4, at most 0.6 | 0.49718 | steps | ff_hot | 0.49718 | 0.50079 | met on the schematic |
| input capacitance of inp at 1 MHz, balanced and with either side fully on (1 % of Ctot) | at most 48 | 10.513 | fF | ff_hot | 10.382 | 10.513 | met on the schematic |
| change of the input capacitance between the two decision states (vid = +-0.4 V) | at most 5 | 4.7979 | fF | ff_hot | 4.4532 | 4.7979 | met on the schematic |
| cal switch on-resistance at vcm times 4.8 pF | at most 125 | 86.375 | ns | ss_cold | 10.912 | 86.375 | met on the schematic |
| input-referred noise, an estimate from .noise: the preamp, plus the latch's own noise up to 5 GHz over the preamp's gain | at most 250 | 474.55 | uV rms | ff_hot | 354.25 | 474.55 | missed on the schematic |
| preamp and bias power from vdd | at most 70 | 48.96 | uW | tt | 48.96 | 48.96 | met on the schematic |
| clock to output for 0.4 mV past the trip, worst of common mode 0, 0.1, 0.2, 0.4 V and both signs | at most 25 | 1.694 | ns | ss_cold | 0.9619 | 1.694 | met on the schematic |
| largest change of the offset from input common mode 0.4 V to 0.2, 0.1 and 0 V, each searched (2 uV last step, about 0.05 mV numerical scatter) | at most 0.3 | 0.0070372 | mV | ff_hot | 0.00070035 | 0.0070372 | met on the schematic |
| the three decisions after 0.4 V DAC steps in the reset phase are right | at least 1 | 1 | 1 = correct | tt | 1 | 1 | met on the schematic |
| time from the output crossing vdd/2 to the falling edge, after a 0.4 V DAC step | at least 0 | 33.841 | ns | ss_cold | 33.841 | 34.675 | met on the schematic |
| latch power at 14 MHz with a decision change every period | at most 15 | 3.5047 | uW | tt | 3.5047 | 3.5047 | met on the schematic |
| failed checks of the controller's reset, trim search and conversion frame inside ngspice | at most 0 | 0 | failures | tt | 0 | 0 | met |
| clock cycles from reset release to ready in the controller logic check | at most 80 | 54 | cycles | tt | 54 | 54 | met |
| largest offset change from common mode 0.4 V to 0.2, 0.1, 0.05 and 0 V with the found trim word, 20 seeds (model's block runs: schematic comparator) | at most 0.3 | 0.1738 | mV | ff_hot sample 7 | 0.0008413 | 0.1738 | met on the schematic |
| SNDR, near-Nyquist input at -0.5 dBFS, 1 MS/s, over 20 mismatch seeds (model; noise is an estimate from .noise) | at least 57 | 57.79 | dB | ff_hot sample 5 | 57.79 | 59.56 | met on the schematic |

## The drawn array

From `signoff run signoff/capdac.toml` on the same commit (extracted layout).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest distance of a bit's weight from 2^k units (the last unit from 1), weights scaled to 256 units a side | at most 0.05 | 0.020173 | units | ff_hot | 0.016581 | 0.020173 | met |
| top-plate parasitic of the array alone over its capacitance, worse side | at most 1 | 0.74372 | % | ff_hot | 0.61516 | 0.74372 | met |
| N+ outside an n-well farther than 20 um from a substrate tie (LU.b, our own check) | at most 0 | 0 | violations | tt | 0 | 0 | met |
| spaces beside wide Metal1 to Metal5 and TopMetal2 lines under the rule's value (our own check) | at most 0 | 0 | violations | tt | 0 | 0 | met |
| ports of the netlist with no label in the GDS top cell | at most 0 | 0 | ports | tt | 0 | 0 | met |
