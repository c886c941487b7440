# Results

Written by `make results` from the table that `signoff run signoff/hibiscus.toml` left (build/signoff/hibiscus/spec/table.md), run on commit
f5b7cf4 on 2026-12-25. Rows of the transistor benches are from the schematic
with the DAC array extracted from its layout; model rows come from the real-number model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|code - ideal code\| of eight DC inputs across +-0.75 V, at typical (transistors) | at most 24 | 7 | LSB | tt | 7 | 7 | met on the schematic |
| largest \|code - ideal code\| of eight DC inputs across +-0.75 V (transistors) | at most 24 | 7 | LSB | tt | 6 | 7 | met on the schematic |
| residual comparator offset at Vcm after the start-up search, 20 mismatch seeds (transistors: comparator and controller) | at least -1, at most 1 | -0.3284 | mV | ss_cold sample 16 | -0.3284 | 0.3264 | met on the schematic |
| clock cycles from reset release to ready (transistors) | at most 80 | 53.268 | cycles | ss_cold | 53.264 | 53.268 | met on the schematic |
| largest distance of a code from the line fitted through the codes of eight DC inputs across +-0.75 V (transistors, extracted DAC) | at most 2 | 0.42829 | LSB | ss_cold | 0.000278 | 0.42829 | met on the schematic |
| largest code change of DC inputs under 30 mV p-p, 7 MHz, 1 ns-edge square ripple on the supply (transistors) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| power of the analog blocks from supply and reference while converting at 1 MS/s (transistors) | at most 180 | 85.884 | uW | tt | 85.884 | 85.884 | met on the schematic |
| largest \|DNL\| over 20 mismatch seeds at each corner, the worst of which the specification names (model, extracted DAC, the kit's capacitor statistics) | at most 0.8 | 0.3311 | LSB | ff_hot sample 13 | 0.09313 | 0.3311 | met on the schematic |
| largest \|INL\| over 20 mismatch seeds at each corner (model, extracted DAC) | at most 0.5 | 0.2961 | LSB | ff_hot sample 5 | 0.1331 | 0.2961 | met on the schematic (stretch) |
| SNDR, near-Nyquist input at -0.5 dBFS, 1 MS/s (model; noise is an estimate from .noise) | at least 57 | 60.18 | dB | ff_hot | 60.18 | 60.9 | met on the schematic |
| SNDR, near-Nyquist input at -0.5 dBFS, 1 MS/s (model; noise is an estimate from .noise) | at least 59.5 | 60.18 | dB | ff_hot | 60.18 | 60.9 | met on the schematic (stretch) |
| largest difference between model and transistor codes of the eight DC inputs | at most 1 | 1 | LSB | ss_cold | 0 | 1 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| output bits unknown after reset in Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met |
| violations left by the detailed router | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 | 4.01 | ns | tt | 4.01 | 4.01 | met |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.116 | ns | tt | 0.116 | 0.116 | met |
| controller power from its OpenROAD flow at 14 MHz (reported) | no limit | 98.09 | uW | tt | 98.09 | 98.09 | measured (stretch) |
| largest change of the trimmed offset from common mode 0.4 V to 0.2, 0.1, 0.05 and 0 V, each trip searched (transistors, 20 seeds) | at most 0.3 | 0.19021 | mV | ff_hot sample 16 | 0.0151 | 0.19021 | met on the schematic |
| sigma of the trim code found over 20 seeds (a coarse check of the untrimmed spread against the trim range) | at most 6.4 | 4.9204 | codes | ss_cold, sigma of 20 samples | 3.935 | 4.9204 | met on the schematic |
| least top-plate voltage while converting (a DAC move must not send a top plate below ground) | at least -0.1 | -0.048924 | V | ff_hot | -0.048924 | -0.026314 | met on the schematic |
| top-plate difference held when reset falls (the bench sets the worst case, about 0.75 V) | at least 0.5 | 0.75002 | V | ss_cold | 0.75002 | 0.75002 | met on the schematic |
| cal is high one cycle after reset falls mid-conversion | at least 0.9 | 1 | x vdd | ss_cold | 1 | 1 | met on the schematic |
| top-plate difference left at the first decision of the trim search after a reset at +0.75 V | at most 0.1 | 0.0048 | mV | ss_cold | 0.0048 | 0.0048 | met on the schematic |
| clock cycles from the second reset release to ready | at most 80 | 53.268 | cycles | ss_cold | 53.268 | 53.268 | met on the schematic |
| difference between the trim words found before and after the reset (the same word: the same residual offset as the start-up run) | at most 0 | 0 | codes | ss_cold | 0 | 0 | met on the schematic |
| largest \|code - ideal code\| of +0.75 V and -0.75 V converted after the reset | at most 24 | 6 | LSB | ss_cold | 6 | 6 | met on the schematic |
| change of the +0.75 V code between the conversions before and after the reset | at most 1 | 0 | LSB | ss_cold | 0 | 0 | met on the schematic |
| top-plate parasitic over the array's capacitance, p side, on the assembled node (extracted array, schematic switches and comparator) | at most 3 | 1.3153 | % | ff_hot | 1.1321 | 1.3153 | met on the schematic |
| top-plate parasitic over the array's capacitance, n side, on the assembled node (extracted array, schematic switches and comparator) | at most 3 | 1.3098 | % | ff_hot | 1.1006 | 1.3098 | met on the schematic |
| largest on-resistance of a sampling switch over vin 0 to 0.8 V (4.8 pF top plate) | at most 1000 | 852.95 | ohm | ss_cold | 490.75 | 852.95 | met on the schematic |
| settling of the top plate to 0.1 LSB after a full-scale input step, within the 2.5 T track phase | at most 178 | 48.056 | ns | ss_cold | 23.341 | 48.056 | met on the schematic |
| largest differential top-plate droop over 0.7 us of hold, inputs 0.775/0.025 V both ways, top plates at 0, 0.2, 0.4 V | at most 0.3 | 0.15969 | LSB | ff_hot | 0.013116 | 0.15969 | met on the schematic |
| largest gate-source, gate-drain, drain-source or capacitor voltage of any device in the switches, over vdd of the corner | at most 1 | 1.0358 | V/V | ss_cold | 1.0213 | 1.0358 | missed on the schematic |
| hold leakage into a top plate at 0 V from its off devices (sampling switch, preamp cal switch and input gate), input 0.775 or 0.025 V, mean over 0.7 us | at most 3 | 2.4813 | nA | ff_hot | 0.13027 | 2.4813 | met on the schematic |
| hold leakage into a top plate at 0 V from its off devices, its input pin at -0.1 or 0.9 V during the hold, mean over 0.7 us (reported; the datasheet states the pins' range in hold) | at most 3 | 12.731 | nA | ff_hot | 0.15001 | 12.731 | missed on the schematic (stretch) |
| supply power of both sampling switches at 1 MS/s | at most 15 | 0.34139 | uW | tt | 0.34139 | 0.34139 | met on the schematic |
| worst settling of the top plate to 0.1 LSB (0.156 mV) after any driver input edge | at most 25 | 11.503 | ns | ss_cold | 8.2773 | 11.503 | met on the schematic |
| supply and reference power of both sides' drivers at 1 MS/s, complementary codes | at most 15 | 2.0268 | uW | tt | 2.0268 | 2.0268 | met on the schematic |
| least top-plate voltage over the moves of a -0.75 V and a midscale conversion, both sides' drivers on the extracted array, vref through 50 ohm | at least -0.1 | -0.0045375 | V | ff_hot | -0.0045375 | -0.0011438 | met on the schematic |
| least differential DC gain at the trip, input common mode 0, 0.1, 0.2, 0.4 V, trim codes 0 and 63 | at least 8 | 16.923 | V/V | ff_hot | 16.923 | 26.841 | met on the schematic |
| least differential DC gain at the trip, as preamp_gain, at ff_hot with vdd 1.08 V | at least 8 | 14.058 | V/V | ff_hot vdd=1.08 | 14.058 | 14.058 | met on the schematic |
| least differential gain at the decision instant, the equaliser released 10 ns after the falling edge, common mode 0.4 and 0 V | at least 8 | 16.374 | V/V | ff_hot | 16.374 | 24.343 | met on the schematic |
| shift of the trip that the equaliser's release causes (its channel charge on the two sides) | at most 0.05 | 0.00076464 | mV | ss_cold | 0.00015068 | 0.00076464 | met on the schematic |
| least output common mode over the same points | at least 0.15 | 0.22685 | V | ss_cold | 0.22685 | 0.24746 | met on the schematic |
| greatest output common mode over the same points | at most 0.3 | 0.24748 | V | ff_hot | 0.22705 | 0.24748 | met on the schematic |
| least source-drain voltage of the input pair over the same points | at least 0.2 | 0.23693 | V | ff_hot | 0.23693 | 0.37602 | met on the schematic |
| spread of the gain over input common mode 0 to 0.4 V, over its largest value, worse of trim codes 0 and 63 | at most 10 | 8.1809 | % | ff_hot | 2.9608 | 8.1809 | met on the schematic |
| least voltage across the tail (at input common mode 0.4 V) | at least 0.15 | 0.17039 | V | ss_cold | 0.17039 | 0.53623 | met on the schematic |
| input-referred trim step, (trip at code 63 - trip at code 0) / 63, common mode 0.4 V | at least 0.5, at most 0.8 | 0.58001 | mV | ss_cold | 0.58001 | 0.66309 | met on the schematic |
| input-referred trim step at -40 C and 85 C, typical process and supply | at least 0.5, at most 0.8 | 0.63461 | mV | tt temp=-40 | 0.63461 | 0.6374 | met on the schematic |
| smaller of the two trim reaches from code 32 to the end codes | at least 12.3 | 18.01 | mV | ss_cold | 18.01 | 20.554 | met on the schematic |
| error of the 31 -> 32 step against the mean step | at most 0.3 | 0.070182 | steps | ss_cold | 0.0044144 | 0.070182 | met on the schematic |
| shift of the trip while cal = 1, in trim steps (toward outp = 1) | at least 0.4, at most 0.6 | 0.50294 | steps | ss_cold | 0.49731 | 0.50294 | met on the schematic |
| input capacitance of inp at 1 MHz, balanced and with either side fully on (1 % of Ctot) | at most 48 | 11.929 | fF | ss_cold | 11.735 | 11.929 | met on the schematic |
| change of the input capacitance between the two decision states (vid = +-0.4 V) | at most 5 | 4.7326 | fF | ff_hot | 4.3433 | 4.7326 | met on the schematic |
| cal switch on-resistance at vcm times 4.8 pF | at most 125 | 86.37 | ns | ss_cold | 10.912 | 86.37 | met on the schematic |
| input-referred noise, worst of trim codes 0, 32, 63: the preamp's (.noise) and the latch's decision noise (S-curve of a clocked transient with seeded noise on its input pair) over the gain at the decision instant, in power (estimates) | at most 250 | 225.67 | uV rms | ff_hot | 153.04 | 225.67 | met on the schematic |
| decisions of the latch's noise run still open when read (the S-curve counts only resolved ones) | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic |
| preamp and bias power from vdd | at most 70 | 66.917 | uW | tt | 66.917 | 66.917 | met on the schematic |
| clock to output for 0.4 mV past the trip, worst of common mode 0, 0.1, 0.2, 0.4 V and both signs | at most 25 | 1.692 | ns | ss_cold | 0.9287 | 1.692 | met on the schematic |
| largest change of the offset from input common mode 0.4 V to 0.2, 0.1 and 0 V, each searched (2 uV last step, about 0.05 mV numerical scatter) | at most 0.3 | 0.0016963 | mV | ss_cold | 0.001673 | 0.0016963 | met on the schematic |
| the three decisions after 0.4 V DAC steps in the reset phase are right | at least 1 | 1 | 1 = correct | tt | 1 | 1 | met on the schematic |
| time from the output crossing vdd/2 to the falling edge, after a 0.4 V DAC step | at least 0 | 33.972 | ns | ss_cold | 33.972 | 34.715 | met on the schematic |
| latch and equaliser pulse power at 14 MHz with a decision change every period | at most 15 | 6.1844 | uW | tt | 6.1844 | 6.1844 | met on the schematic |
| after a 0.4 V DAC step (common mode 0.4 to 0.2 V), decisions 0.1 LSB (0.156 mV) past the trip on the side the last decision does not favour, both signs, are right | at least 1 | 1 | 1 = correct | tt | 1 | 1 | met on the schematic |
| the memory check as comparator_memory, at ss_cold with vdd 1.32 V | at least 1 | 1 | 1 = correct | ss_cold vdd=1.32 | 1 | 1 | met on the schematic |
| input-referred error toward the last decision after a 0.4 V DAC step, from the preamp's output before the edge (reported) | at most 0.1 | 0.042992 | mV | ss_cold | 0.014082 | 0.042992 | met on the schematic (stretch) |
| preamp gain 0.3 ns before the rising edge with the real equaliser pulse, common mode 0.2 V | at least 8 | 16.142 | V/V | ss_cold | 16.142 | 18.282 | met on the schematic |
| time from the driver's bit-7 move settling within 3 mV to the end of the equaliser pulse | at least 1 | 8.2775 | ns | ff_hot | 8.2775 | 13.697 | met on the schematic |
| supply power of the equaliser pulse generator at 14 MHz | at most 5 | 3.728 | uW | tt | 3.728 | 3.728 | met on the schematic |
| failed checks of the controller's reset, trim search and conversion frame inside ngspice | at most 0 | 0 | failures | tt | 0 | 0 | met |
| clock cycles from reset release to ready in the controller logic check | at most 80 | 54 | cycles | tt | 54 | 54 | met |
| largest offset change from common mode 0.4 V to 0.2, 0.1, 0.05 and 0 V with the found trim word, 20 seeds (model's block runs: schematic comparator) | at most 0.3 | 0.1679 | mV | ff_hot sample 12 | 0.001581 | 0.1679 | met on the schematic |
| SNDR, near-Nyquist input at -0.5 dBFS, 1 MS/s, over 20 mismatch seeds (model; noise is an estimate from .noise) | at least 57 | 59.94 | dB | ff_hot sample 5 | 59.94 | 60.94 | met on the schematic |
| residual offset at vcm trimmed at -40 C and read at 85 C, or trimmed at 85 C and read at -40 C, the worse way, at the corner's process and supply, 20 seeds (transistors, noise-free) | at least -1, at most 1 | 1.5391 | mV | ss_cold sample 15 | -1.2266 | 1.5391 | missed on the schematic |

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
| startup | 63 | 1.04 to 1.43 | 75.1 |
| model | 63 | 0.66 to 1.03 | 50.2 |
| ripple | 3 | 6.64 to 7.00 | 20.5 |
| trim_temp | 60 | 0.29 to 0.42 | 19.7 |
| agree | 3 | 5.61 to 5.89 | 17.4 |
| dc | 3 | 5.02 to 5.17 | 15.3 |
| reset | 1 | 4.47 to 4.47 | 4.5 |
| comparator | 4 | 0.82 to 0.94 | 3.5 |
| preamp | 6 | 0.40 to 0.55 | 2.8 |
| cp | 3 | 0.84 to 0.93 | 2.6 |
| faults | 4 | 0.02 to 1.45 | 2.3 |
| model (fault bootstrap_cap_small) | 3 | 0.70 to 0.84 | 2.3 |
| flow | 1 | 1.60 to 1.60 | 1.6 |
| preamp (fault preamp_trim_msb) | 3 | 0.39 to 0.52 | 1.3 |
| dacdrv | 3 | 0.33 to 0.34 | 1.0 |
| bootstrap | 3 | 0.30 to 0.33 | 0.9 |
| eqpulse | 3 | 0.05 to 0.06 | 0.2 |
| ctrl_cosim | 1 | 0.01 to 0.01 | 0.0 |
| sar_capdac (extraction) | 1 | 0.01 to 0.01 | 0.0 |
| sar_capdac (extraction) (fault bootstrap_cap_small) | 1 | 0.01 to 0.01 | 0.0 |
| logic (fault ctrl_vote_threshold) | 1 | 0.00 to 0.00 | 0.0 |
| logic (fault ctrl_smp_short) | 1 | 0.00 to 0.00 | 0.0 |
| logic | 1 | 0.00 to 0.00 | 0.0 |
| total | 235 | | 221.3 |

| bench | runs | a run (min) | CPU min |
|---|---|---|---|
| drc | 1 | 0.08 to 0.08 | 0.1 |
| capdac | 3 | 0.01 to 0.01 | 0.0 |
| faults | 1 | 0.02 to 0.02 | 0.0 |
| rules | 3 | 0.01 to 0.01 | 0.0 |
| sar_capdac (extraction) | 1 | 0.01 to 0.01 | 0.0 |
| sar_capdac (extraction) (fault capdac_centre_bit) | 1 | 0.01 to 0.01 | 0.0 |
| total | 10 | | 0.2 |
