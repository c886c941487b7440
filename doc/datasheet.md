# hibiscus-sar datasheet

hibiscus-sar is a 10-bit, 1 MS/s differential successive-approximation ADC for the analog inputs of a
microcontroller on IHP SG13G2. It runs from the MCU core's 1.2 V supply and a 0.8 V reference, samples on the top
plates of a 2 x 256-unit cap_cmim array with bootstrapped switches, and uses monotonic switching with a Vcm-switched
last unit. Its comparator trims its own offset each time reset is released, so there is no trim word to store.

Every figure below names where it comes from. "Transistors" means a schematic-level ngspice run of every block with
the controller in d_cosim and the DAC array extracted from its layout. "Model" means the real-number model
(`doc/sar_model.md`), whose parameters come from block simulations at the same corner and seed. Unless a line says
otherwise, the figures are from the CI run of commit ddaf07a (`bash .ci/run` on a clean clone, 2026-12-26); the
whole table of rows is `doc/results.md`, and the plots were drawn from that run's folders by `make plots`.

## Pins

| pin | direction | description |
|---|---|---|
| vinp, vinn | analog in | differential input, 0.4 V common mode, +-0.8 V full scale |
| vref | supply | 0.8 V reference |
| vdd, vss | supply | 1.2 V core supply and ground |
| clk | in | 14 MHz conversion clock, low for 45 to 55 % of the period |
| rst_n | in | asynchronous reset, active low |
| data[9:0] | out | last result, offset binary: code = 512 + vin / 1.5625 mV |
| valid | out | high for one clock cycle when data is new, once every 14 cycles |
| ready | out | high once the comparator's trim is done, until the next reset |

## Operating conditions

| parameter | value |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| reference vref | 0.8 V, driven through at most 50 ohm |
| input common mode | 0.4 V |
| full scale | +-0.8 V differential, one LSB 1.5625 mV |
| clock | 14 MHz (one conversion every 14 cycles: 1 MS/s) |
| clock duty | low for 45 to 55 % of the period (the latch decides a fixed delay after the rising edge, and the controller reads it at the falling edge) |
| reset | release at least 2 us after vdd and vref are valid |

After reset is released the controller waits 16 cycles with the comparator's inputs shorted to vcm, searches the
6-bit trim word, and raises ready 54 cycles after the release (53.3 cycles from the release's edge in the
transistor runs, 80 allowed). Conversions then run back to back. Asserting reset mid-conversion stops it at once and
recalibrates on release.

## Results at each corner

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 85 C), resistors, capacitors
and HBTs at their worst and best cases with the MOS corner. The table is written by `make results` from the values
that the run left; `doc/results.md` has every row with its limit.

<!-- results by corner: written by make results -->

From `signoff run signoff/hibiscus.toml` on commit ddaf07a, 2026-12-26.

| figure | ss_cold | tt | ff_hot | source |
|---|---|---|---|---|
| code error of eight DC inputs, +-0.75 V (LSB) | 6 | 7 | 7 | transistors |
| distance from the fitted line (LSB) | 0.43 | 0.00 | 0.00 | transistors |
| gain error, slope of the fitted line against the ideal (%) | +1.15 | +1.35 | +1.35 | transistors |
| code shift under 30 mV supply ripple (LSB) | 0 | 0 | 0 | transistors |
| ready (cycles after release) | 53.3 | 53.3 | 53.3 | transistors |
| trimmed offset at vcm, 20 seeds (mV) | -0.23 to +0.27 | -0.30 to +0.33 | -0.17 to +0.33 | transistors |
| trimmed offset change, 0.4 V to 0 V common mode, worst of 20 seeds (mV) | 0.14 | 0.17 | 0.21 | transistors |
| trimmed at one end of -40..85 C, read at the other, 20 seeds (mV) | -0.61 to +0.58 | -0.83 to +0.67 | -0.92 to +0.92 | transistors |
| sigma of the found trim code over 20 seeds (codes) | 4.33 | 3.93 | 3.81 | transistors |
| untrimmed offset sigma, the code's sigma times the trim step (mV) | 2.56 | 2.50 | 2.51 | transistors, step from the preamp bench |
| trim step (mV) | 0.591 | 0.636 | 0.658 | schematic, preamp bench |
| comparator noise at its input (uV rms) | 147 | 180 | 215 | estimate, schematic |
| decisions after a 0.4 V DAC step, 0.1 LSB on the adverse side (1 = right) | 1 | 1 | 1 | schematic |
| hold leakage into a plate at 0 V (nA) | 0.08 | 0.09 | 2.43 | schematic |
| the same, input pin 0.1 V past its range (nA) | 0.1 | 0.4 | 12.7 | schematic |
| DNL, worst of 20 seeds (LSB) | 0.19 | 0.24 | 0.33 | model |
| INL, worst of 20 seeds (LSB) | 0.27 | 0.28 | 0.32 | model |
| SNDR, 496.8 kHz at -0.5 dBFS (dB) | 61.0 | 60.9 | 60.3 | model, noise an estimate |
| SNDR, least of 20 seeds (dB) | 60.7 | 60.5 | 60.2 | model |
| model against transistors, eight DC codes, noise off (LSB) | 1 | 0 | 0 | both |
| analog power while converting at tt (uW) |  | 91.3 |  | transistors, vdd and vref |

<!-- end of results by corner -->

The gain error is positive because the array's top-plate parasitic (switches and the comparator's input) shrinks
the DAC's steps and not the sampled input: full scale is +-0.8 a V with a = Ctot / (Ctot + Cp), and a -0.5 dBFS sine
stays inside it. The comparator's noise is an estimate, read at the latch's edge: the preamp's white density from
.noise through its step response from the equaliser's release to that edge, its flicker from .noise, and the latch's
from the S-curve of a clocked transient with seeded noise on its input pair (`doc/sar_latch.md`), over the preamp's
gain at that edge, at common mode 0.4 and 0 V and trim codes 0, 32 and 63 (`doc/sar_comparator.md`). Trimmed at one end of the temperature range and used at the other, the offset read within +-1 mV on every one of
20 seeds at each corner in the trim_temp runs named in the table's row (transistors, the comparator alone). The
trim step follows the input pair over temperature because it comes from a replica of the pair, and the trim's
steering switches are sized so that none of them limits its unit's current when cold. A part that has moved far in
temperature since its last reset can be retrimmed by a reset.

The input pins must stay within 0 to 0.8 V while a conversion holds. A pin taken 0.1 V below ground right after
sampling (an MCU's multiplexer moving to the next channel) turns the sampling switch on weakly from its pin side,
and the held plate then leaks the current in the table's last switch row, about 1.3 LSB over a conversion at
ff_hot. Within the range the leakage is the row above it.

The analog power limit is 180 uW at tt. The controller's power comes from its OpenROAD flow's power report (typical
Liberty, assumed activity); it is reported apart, with no limit (`doc/results.md`, row controller_power).

## Plots

![DNL and INL](model_dnl_inl.png)

DNL and INL of the seed with the worst DNL over all corners, from the model's noise-free ramp of 22000 conversions.

![spectrum](model_spectrum.png)

Spectrum of the 4096-point near-Nyquist sine at the corner with the least SNDR (model, noise on).

![offset](offset_seeds.png)

The comparator's offset at vcm over the 20 start-up seeds at each corner, untrimmed (worked back from the found
code) and trimmed, against the +-1 mV limit (transistors).

![array](sar_capdac.png)

## Area

| part | area | source |
|---|---|---|
| DAC array, 512 units and 68 dummies a side | 187.7 x 108.4 um (0.0203 mm2) | drawn (`make layout`), DRC and LVS clean |
| controller | 100.8 x 102.1 um core, 7045 um2 of cells (142 x 146 um with its power ring) | OpenROAD flow (`doc/sar_ctrl_flow.md`) |
| switches, drivers, vcm, comparator | not drawn; 5560 um2 of devices (gates 2076, cap_cmim 3214, rppd 272) | sum over the schematics |

The blocks that are not drawn will add their wiring and spacing to the device area. We expect the macro to come
to about 0.05 mm2, an estimate until they are drawn.

## The drawn array

From `signoff run signoff/capdac.toml` in the same CI run (extracted layout): every bit's weight within 0.02 units
of 2^k, and the array's own top-plate parasitic 0.74 % of its capacitance at the worse side.
