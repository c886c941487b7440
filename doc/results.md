# Results

Written by `make results` from the table that `signoff run signoff/hibiscus.toml` left (build/signoff/hibiscus/spec/table.md), run on commit
ddaf07a on 2026-12-26. Rows of the transistor benches are from the schematic
with the DAC array extracted from its layout; model rows come from the real-number model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|code - ideal code\| of eight DC inputs across +-0.75 V, at typical (transistors) | at most 24 | 7 | LSB | tt | 7 | 7 | met on the schematic |
| largest \|code - ideal code\| of eight DC inputs across +-0.75 V (transistors) | at most 24 | 7 | LSB | tt | 6 | 7 | met on the schematic |
| residual comparator offset at Vcm after the start-up search, 20 mismatch seeds (transistors: comparator and controller) | at least -1, at most 1 | 0.3288 | mV | tt sample 18 | -0.2971 | 0.3288 | met on the schematic |
| clock cycles from reset release to ready (transistors) | at most 80 | 53.268 | cycles | ss_cold | 53.264 | 53.268 | met on the schematic |
| largest distance of a code from the line fitted through the codes of eight DC inputs across +-0.75 V (transistors, extracted DAC) | at most 2 | 0.42829 | LSB | ss_cold | 0.000278 | 0.42829 | met on the schematic |
| largest code change of DC inputs under 30 mV p-p, 7 MHz, 1 ns-edge square ripple on the supply (transistors) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| power of the analog blocks from supply and reference while converting at 1 MS/s (transistors) | at most 180 | 91.306 | uW | tt | 91.306 | 91.306 | met on the schematic |
| largest \|DNL\| over 20 mismatch seeds at each corner, the worst of which the specification names (model, extracted DAC, the kit's capacitor statistics) | at most 0.8 | 0.331 | LSB | ff_hot sample 14 | 0.093 | 0.331 | met on the schematic |
| largest \|INL\| over 20 mismatch seeds at each corner (model, extracted DAC) | at most 0.5 | 0.3221 | LSB | ff_hot sample 16 | 0.1293 | 0.3221 | met on the schematic (stretch) |
| SNDR, near-Nyquist input at -0.5 dBFS, 1 MS/s (model; noise is an estimate from .noise) | at least 57 | 60.29 | dB | ff_hot | 60.29 | 61.03 | met on the schematic |
| SNDR, near-Nyquist input at -0.5 dBFS, 1 MS/s (model; noise is an estimate from .noise) | at least 59.5 | 60.29 | dB | ff_hot | 60.29 | 61.03 | met on the schematic (stretch) |
| largest difference between model and transistor codes of the eight DC inputs | at most 1 | 1 | LSB | ss_cold | 0 | 1 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| output bits unknown after reset in Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met |
| violations left by the detailed router | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 | 4.01 | ns | tt | 4.01 | 4.01 | met |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.116 | ns | tt | 0.116 | 0.116 | met |
| controller power from its OpenROAD flow at 14 MHz (reported) | no limit | 98.09 | uW | tt | 98.09 | 98.09 | measured (stretch) |
| change of the trimmed offset from common mode 0.4 V to 0 V, each trip searched in the clocked start-up run (transistors, 20 seeds) | at most 0.3 | 0.21474 | mV | ff_hot sample 16 | 0.010462 | 0.21474 | met on the schematic |
| sigma of the trim code found over 20 seeds (a coarse check of the untrimmed spread against the trim range) | at most 6.4 | 4.3344 | codes | ss_cold, sigma of 20 samples | 3.8113 | 4.3344 | met on the schematic |
| least top-plate voltage while converting (a DAC move must not send a top plate below ground) | at least -0.1 | -0.049054 | V | ff_hot | -0.049054 | -0.026266 | met on the schematic |
| slope of the line fitted through the eight DC codes against the ideal 1 / 1.5625 mV, less one (transistors) | at least -5, at most 5 | 1.3542 | % | tt | 1.1458 | 1.3542 | met on the schematic |
| top-plate difference held when reset falls (the bench sets the worst case, about 0.75 V) | at least 0.5 | 0.75002 | V | ss_cold | 0.75002 | 0.75002 | met on the schematic |
| cal is high one cycle after reset falls mid-conversion | at least 0.9 | 1 | x vdd | ss_cold | 1 | 1 | met on the schematic |
| top-plate difference left at the first decision of the trim search after a reset at +0.75 V | at most 0.1 | 0.0061 | mV | ss_cold | 0.0061 | 0.0061 | met on the schematic |
| clock cycles from the second reset release to ready | at most 80 | 53.268 | cycles | ss_cold | 53.268 | 53.268 | met on the schematic |
| difference between the trim words found before and after the reset (the same word: the same residual offset as the start-up run) | at most 0 | 0 | codes | ss_cold | 0 | 0 | met on the schematic |
| largest \|code - ideal code\| of +0.75 V and -0.75 V converted after the reset | at most 24 | 6 | LSB | ss_cold | 6 | 6 | met on the schematic |
| change of the +0.75 V code between the conversions before and after the reset | at most 1 | 0 | LSB | ss_cold | 0 | 0 | met on the schematic |
| top-plate parasitic over the array's capacitance, p side, on the assembled node (extracted array, schematic switches and comparator) | at most 3 | 1.3291 | % | ff_hot | 1.1452 | 1.3291 | met on the schematic |
| top-plate parasitic over the array's capacitance, n side, on the assembled node (extracted array, schematic switches and comparator) | at most 3 | 1.3226 | % | ff_hot | 1.1118 | 1.3226 | met on the schematic |
| largest on-resistance of a sampling switch over vin 0 to 0.8 V (4.8 pF top plate) | at most 1000 | 855.03 | ohm | ss_cold | 490.7 | 855.03 | met on the schematic |
| settling of the top plate to 0.1 LSB after a full-scale input step, within the 2.5 T track phase | at most 178 | 48.438 | ns | ss_cold | 23.543 | 48.438 | met on the schematic |
| largest differential top-plate droop over 0.7 us of hold, inputs 0.775/0.025 V both ways, top plates at 0, 0.2, 0.4 V | at most 0.3 | 0.15395 | LSB | ff_hot | 0.0091256 | 0.15395 | met on the schematic |
| largest gate-source, gate-drain, drain-source or capacitor voltage of any device in the switches, over vdd of the corner | at most 1 | 1.0358 | V/V | ss_cold | 1.0213 | 1.0358 | missed on the schematic |
| hold leakage into a top plate at 0 V from its off devices (sampling switch, preamp cal switch and input gate), input 0.775 or 0.025 V, mean over 0.7 us | at most 3 | 2.427 | nA | ff_hot | 0.078674 | 2.427 | met on the schematic |
| hold leakage into a top plate at 0 V from its off devices, its input pin at -0.1 or 0.9 V during the hold, mean over 0.7 us (reported; the datasheet states the pins' range in hold) | no limit | 0.35015 | nA | tt | 0.09237 | 12.72 | measured on the schematic (stretch) |
| supply power of both sampling switches at 1 MS/s | at most 15 | 0.3415 | uW | tt | 0.3415 | 0.3415 | met on the schematic |
| worst settling of the top plate to 0.1 LSB (0.156 mV) after any driver input edge | at most 25 | 11.503 | ns | ss_cold | 8.2773 | 11.503 | met on the schematic |
| supply and reference power of both sides' drivers at 1 MS/s, complementary codes | at most 15 | 2.0268 | uW | tt | 2.0268 | 2.0268 | met on the schematic |
| least top-plate voltage over the moves of a -0.75 V and a midscale conversion, both sides' drivers on the extracted array, vref through 50 ohm | at least -0.1 | -0.0045375 | V | ff_hot | -0.0045375 | -0.0011438 | met on the schematic |
| least differential DC gain at the trip, input common mode 0, 0.1, 0.2, 0.4 V, trim codes 0 and 63 | at least 8 | 20.122 | V/V | ff_hot | 20.122 | 31.887 | met on the schematic |
| least differential DC gain at the trip, as preamp_gain, at ff_hot with vdd 1.08 V | at least 8 | 16.779 | V/V | ff_hot vdd=1.08 | 16.779 | 16.779 | met on the schematic |
| least gain of the preamp at the latch's edge (clkd crossing vdd/2) after the real equaliser pulse, 14 MHz clock at 50 % duty, common mode 0.4 and 0 V, trim codes 0, 32, 63 (difference of two comparators 0.25 mV either side of the trip) | at least 8 | 19.901 | V/V | ff_hot | 19.901 | 30.702 | met on the schematic |
| least gain of the preamp at the latch's edge (clkd crossing vdd/2), common mode 0.4 and 0 V, trim codes 0, 32, 63, with the clock's low phase at 45 % and 55 %, at ff_hot with vdd 1.08 V | at least 8 | 16.354 | V/V | ff_hot duty=0.45 vdd=1.08 | 16.354 | 16.554 | met on the schematic |
| shift of the trip that the equaliser's release causes (its channel charge on the two sides) | at most 0.05 | 0.00027314 | mV | ss_cold | 4.5643e-05 | 0.00027314 | met on the schematic |
| least output common mode over the same points | at least 0.15 | 0.23181 | V | ss_cold | 0.23181 | 0.24213 | met on the schematic |
| greatest output common mode over the same points | at most 0.3 | 0.24216 | V | ff_hot | 0.23203 | 0.24216 | met on the schematic |
| least source-drain voltage of the input pair over the same points | at least 0.2 | 0.2467 | V | ff_hot | 0.2467 | 0.38453 | met on the schematic |
| spread of the gain over input common mode 0 to 0.4 V, over its largest value, worse of trim codes 0 and 63 | at most 10 | 8.5143 | % | ff_hot | 3.3686 | 8.5143 | met on the schematic |
| least voltage across the tail (at input common mode 0.4 V) | at least 0.15 | 0.16209 | V | ss_cold | 0.16209 | 0.52727 | met on the schematic |
| input-referred trim step, (trip at code 63 - trip at code 0) / 63, common mode 0.4 V | at least 0.5, at most 0.8 | 0.59137 | mV | ss_cold | 0.59137 | 0.65818 | met on the schematic |
| input-referred trim step at -40 C and 85 C, typical process and supply | at least 0.5, at most 0.8 | 0.63302 | mV | tt temp=85 | 0.63302 | 0.64226 | met on the schematic |
| smaller of the two trim reaches from code 32 to the end codes | at least 12.3 | 18.329 | mV | ss_cold | 18.329 | 20.4 | met on the schematic |
| error of the 31 -> 32 step against the mean step | at most 0.3 | 0.003248 | steps | tt | 0.0004301 | 0.003248 | met on the schematic |
| shift of the trip while cal = 1, in trim steps (toward outp = 1) | at least 0.4, at most 0.6 | 0.49682 | steps | tt | 0.49682 | 0.49894 | met on the schematic |
| input capacitance of inp at 1 MHz, balanced and with either side fully on (1 % of Ctot) | at most 48 | 12.88 | fF | ss_cold | 12.645 | 12.88 | met on the schematic |
| change of the input capacitance between the two decision states (vid = +-0.4 V) | at most 5 | 4.7374 | fF | ff_hot | 4.3561 | 4.7374 | met on the schematic |
| cal switch on-resistance at vcm times 4.8 pF | at most 125 | 86.37 | ns | ss_cold | 10.912 | 86.37 | met on the schematic |
| input-referred noise at the latch's edge, worst of common mode 0.4 and 0 V and trim codes 0, 32, 63 (an estimate): the preamp's white density from .noise through its step response from the equaliser's release to the latch's edge, S/2 x int h^2 / g^2, its flicker from .noise over 244 Hz to 7 MHz, and the latch's S-curve noise over g at the edge, in power | at most 250 | 214.92 | uV rms | ff_hot | 146.68 | 214.92 | met on the schematic |
| decisions of the latch's noise run still open when read (the S-curve counts only resolved ones) | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic |
| preamp and bias power from vdd | at most 70 | 68.35 | uW | tt | 68.35 | 68.35 | met on the schematic |
| difference between the sigma of the S-curve of 300 comparator decisions with seeded noise (preamp's white density, latch's pair) and the equation's white and latch part at the same case, in the S-curve's standard deviations (common mode 0.4 V, trim code 32; estimates) | at most 2 | 0.111 | standard deviations | tt | 0.111 | 0.111 | met on the schematic |
| decisions of the noise check still open when read (the S-curve counts only resolved ones) | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic |
| the latch's delayed clock (clkd) to output for 0.4 mV past the trip, worst of common mode 0, 0.1, 0.2, 0.4 V and both signs (the delay from clk is row clkdelay_rise) | at most 25 | 1.5884 | ns | ss_cold | 0.8919 | 1.5884 | met on the schematic |
| least time from a 0.4 mV decision's output crossing vdd/2 to the falling edge of clk at which the controller reads it, common mode 0 to 0.4 V, both signs, clock low 55 % of the period | at least 5 | 6.6403 | ns | ss_cold duty=0.55 | 6.6403 | 11.642 | met on the schematic |
| largest change of the offset from input common mode 0.4 V to 0.2, 0.1 and 0 V, each searched (2 uV last step, about 0.05 mV numerical scatter) | at most 0.3 | 0.020861 | mV | ss_cold | 0.0017839 | 0.020861 | met on the schematic |
| the three decisions after 0.4 V DAC steps in the reset phase are right | at least 1 | 1 | 1 = correct | tt | 1 | 1 | met on the schematic |
| time from the output crossing vdd/2 to the falling edge, after a 0.4 V DAC step | at least 0 | 10.218 | ns | ss_cold | 10.218 | 15.217 | met on the schematic |
| latch, equaliser pulse and clock delay power at 14 MHz with a decision change every period | at most 15 | 10.813 | uW | tt | 10.813 | 10.813 | met on the schematic |
| after a 0.4 V DAC step (common mode 0.4 to 0.2 V), decisions 0.1 LSB (0.156 mV) past the trip on the side the last decision does not favour, both signs, are right | at least 1 | 1 | 1 = correct | tt | 1 | 1 | met on the schematic |
| the memory check as comparator_memory, at ss_cold with vdd 1.32 V, clock low 45 % and 55 % of the period | at least 1 | 1 | 1 = correct | ss_cold duty=0.45 vdd=1.32 | 1 | 1 | met on the schematic |
| input-referred error toward the last decision after a 0.4 V DAC step, from the preamp's output 0.3 ns before clkd rises (negative: away from it; reported) | at least -0.1, at most 0.1 | -0.0008476 | mV | ss_cold | -0.0008476 | -0.00030669 | met on the schematic (stretch) |
| time from the driver's bit-7 move settling within 3 mV to the end of the equaliser pulse | at least 1 | 8.2775 | ns | ff_hot | 8.2775 | 13.697 | met on the schematic |
| supply power of the equaliser pulse generator at 14 MHz | at most 5 | 3.728 | uW | tt | 3.728 | 3.728 | met on the schematic |
| delay of clkd's rising edge after clk's (the preamplifier's extra time before the decision; the high phase at 55 % low holds it, the latch's decision and 5 ns of settling) | at least 15, at most 25 | 23.867 | ns | ss_cold | 19.54 | 23.867 | met on the schematic |
| delay of clkd's falling edge after clk's (the latch resets as the DAC moves) | at most 1 | 0.2153 | ns | ss_cold | 0.0983 | 0.2153 | met on the schematic |
| supply power of the latch clock's delay element at 14 MHz | at most 5 | 3.9863 | uW | tt | 3.9863 | 3.9863 | met on the schematic |
| failed checks of the controller's reset, trim search and conversion frame inside ngspice | at most 0 | 0 | failures | tt | 0 | 0 | met |
| clock cycles from reset release to ready in the controller logic check | at most 80 | 54 | cycles | tt | 54 | 54 | met |
| largest offset change from common mode 0.4 V to 0.2, 0.1, 0.05 and 0 V with the found trim word, 20 seeds (model's block runs: schematic comparator) | at most 0.3 | 0.175 | mV | ff_hot sample 16 | 0.004477 | 0.175 | met on the schematic |
| SNDR, near-Nyquist input at -0.5 dBFS, 1 MS/s, over 20 mismatch seeds (model; noise is an estimate from .noise) | at least 57 | 60.18 | dB | ff_hot sample 19 | 60.18 | 61.09 | met on the schematic |
| residual offset at vcm trimmed at -40 C and read at 85 C, or trimmed at 85 C and read at -40 C, the worse way, at the corner's process and supply, 20 seeds (transistors, noise-free) | at least -1, at most 1 | 0.92188 | mV | ff_hot sample 9 | -0.92188 | 0.92188 | met on the schematic |

## The drawn array

From `signoff run signoff/capdac.toml` on the same commit (extracted layout).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest distance of a bit's weight from 2^k units (the last unit from 1), weights scaled to 256 units a side | at most 0.05 | 0.020173 | units | ff_hot | 0.016581 | 0.020173 | met |
| top-plate parasitic of the array alone over its capacitance, worse side | at most 1 | 0.74372 | % | ff_hot | 0.61516 | 0.74372 | met |
| N+ outside an n-well farther than 20 um from a substrate tie (LU.b, our own check) | at most 0 | 0 | violations | tt | 0 | 0 | met |
| spaces beside wide Metal1 to Metal5 and TopMetal2 lines under the rule's value (our own check) | at most 0 | 0 | violations | tt | 0 | 0 | met |
| ports of the netlist with no label in the GDS top cell | at most 0 | 0 | ports | tt | 0 | 0 | met |

## CPU minutes

Each run's span from its first file to its last in its run folder, one thread a run (`make cputime`).

| bench | runs | a run (min) | CPU min |
|---|---|---|---|
| startup | 63 | 1.14 to 2.21 | 78.3 |
| model | 63 | 0.48 to 0.67 | 36.9 |
| dc | 3 | 7.43 to 7.81 | 22.9 |
| ripple | 3 | 7.00 to 7.37 | 21.6 |
| trim_temp | 60 | 0.27 to 0.64 | 18.5 |
| comparator | 8 | 1.08 to 1.15 | 9.0 |
| reset | 1 | 5.95 to 5.95 | 5.9 |
| noise_check | 1 | 4.71 to 4.71 | 4.7 |
| preamp | 6 | 0.56 to 0.74 | 3.8 |
| faults | 4 | 0.01 to 1.17 | 2.3 |
| preamp (fault preamp_trim_msb) | 3 | 0.56 to 0.69 | 1.9 |
| model (fault bootstrap_cap_small) | 3 | 0.54 to 0.61 | 1.7 |
| flow | 1 | 1.41 to 1.41 | 1.4 |
| cp | 3 | 0.32 to 0.38 | 1.1 |
| dacdrv | 3 | 0.26 to 0.27 | 0.8 |
| bootstrap | 3 | 0.21 to 0.24 | 0.7 |
| decision | 2 | 0.29 to 0.29 | 0.6 |
| eqpulse | 3 | 0.04 to 0.04 | 0.1 |
| clkdelay | 3 | 0.01 to 0.02 | 0.0 |
| sar_capdac (extraction) | 1 | 0.01 to 0.01 | 0.0 |
| ctrl_cosim | 1 | 0.01 to 0.01 | 0.0 |
| sar_capdac (extraction) (fault bootstrap_cap_small) | 1 | 0.01 to 0.01 | 0.0 |
| logic | 1 | 0.00 to 0.00 | 0.0 |
| logic (fault ctrl_smp_short) | 1 | 0.00 to 0.00 | 0.0 |
| logic (fault ctrl_vote_threshold) | 1 | 0.00 to 0.00 | 0.0 |
| total | 242 | | 212.1 |

| bench | runs | a run (min) | CPU min |
|---|---|---|---|
| drc | 1 | 0.07 to 0.07 | 0.1 |
| capdac | 3 | 0.01 to 0.01 | 0.0 |
| faults | 1 | 0.02 to 0.02 | 0.0 |
| rules | 3 | 0.00 to 0.00 | 0.0 |
| sar_capdac (extraction) | 1 | 0.01 to 0.01 | 0.0 |
| sar_capdac (extraction) (fault capdac_centre_bit) | 1 | 0.01 to 0.01 | 0.0 |
| total | 10 | | 0.1 |
