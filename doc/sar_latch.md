# sar_latch

The latch is a StrongARM with a PMOS input pair, followed by a NAND SR latch that holds each decision
(analog/sar_latch.spice). It evaluates while clk is high. A kit inv_2 inverts the clock inside, since the
PMOS tail conducts while its gate is low. In reset (clk low) ckb pulls xa, xb, oa and ob to vss, the two
inverters give 1 to both NAND inputs, and the SR latch keeps the last decision. In the ADC the inputs come
from the preamplifier's outputs, at a common mode of 0.15 to 0.3 V (about 0.24 V at tt), through a gain of
8 to 15 (doc/sar_comparator.md).

When clk rises, the tail turns on and M1 and M2 charge xa and xb. Once these pass the PMOS threshold, M3
and M4 carry the pair's currents on to oa and ob. The side with more current gets ahead, the cross-coupled
PMOS pair starts to regenerate, and when the outputs reach the NMOS threshold, M5 and M6 finish the swing.
We call the time from the clock edge until the outputs' common mode reaches 0.3 V the integration phase:
it lasts 200 ps at ff_hot, 266 ps at tt and 397 ps at ss_cold.

| port | direction | function |
|---|---|---|
| inp, inn | in | differential input, common mode 0.15 to 0.3 V |
| clk | in | 1: evaluate, 0: reset |
| outp, outn | out | outp = 1 when inp > inn + offset at the last evaluation, outn its complement |
| vdd, vss | supply | 1.2 V, ground |

## Sizes

| device | size | reason |
|---|---|---|
| Mt tail | 4u/0.13u, 2 fingers | switch, at the least length |
| M1, M2 input pair | 6u/0.5u, 2 fingers | 1.8 mV dVt sigma, the larger part of the offset |
| M3, M4 PMOS regeneration | 2u/0.4u | at least 0.4 um long, since length mismatch does not shrink with width |
| M5, M6 NMOS regeneration | 4u/0.4u, 2 fingers | 1.6 um2, 4.4 mV dVt sigma, acting last |
| M7 to M10 reset | 0.5u/0.3u | their charge at the clock edge matches between the sides |

## Figures

| figure | ss_cold | tt | ff_hot | budget |
|---|---|---|---|---|
| decision time, 0.4 mV at the comparator's input | 1.69 ns | 1.17 ns | 0.96 ns | 25 ns |
| power at 14 MHz, a decision change every period | 2.8 uW | 3.5 uW | 4.7 uW | 15 uW at tt |
| offset sigma at its own input (six seeds) | 6.0 mV | | | 5 mV |
| decision noise at its own input, input pair (500 decisions) | 717 +- 57 uV | 982 +- 71 uV | 1158 +- 84 uV | |

The first three rows come from the comparator bench and are described in doc/sar_comparator.md, where the
offset over its budget is discussed. The noise is described below. All are schematic runs of 2026-12-25.

## Decision noise

A StrongARM decides once and resets, so its noise is the spread of its decisions, not a spectrum at an
operating point. The bench (benches/latch_noise.sp) clocks the latch alone at its input common mode
(`lcm`, 0.24 V) with 5 fF of kit `cparasitic` on each input and 10 fF on each output, as in the
comparator. It holds the differential input at five levels (-0.8, -0.4, 0, 0.4 and 0.8 mV) for 24
decisions each, and counts the ones at each level. The period is 5 ns, of which the latch evaluates for
3.75 ns, and each decision is read from outp 0.16 ns before the clock falls. `python3 -m measure scurve` then
fits the fraction of ones to a Gaussian CDF by maximum likelihood and prints the sigma (`noise_uv`) and the
trip (`trip_uv`), each with its standard deviation from the Fisher information.

ngspice's devices make no noise in a transient, so the bench puts a seeded source in series with each
input-pair gate. The source is sized from the device itself. A noiseless first decision gives M1's
terminal voltages along the integration phase. At eight points of it a lone copy of M1 is biased to those
voltages, and its .noise drain current density Sid (at 1 GHz, where it is white) and its gm are taken.
The gate density is then

sv = sum(Sid) / sum(gm^2),

which makes a fixed gate source inject as much drain current noise over the phase as the device does. A
single gm would not do, because M1's gm falls from its peak to a quarter of it as xa rises and the device
enters triode, while its drain noise stays. Expressed as 4kT gamma / gm0 with gm0 = sum(gm^2) / sum(gm),
the bench finds:

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| gm0 of M1 | 290 uS | 324 uS | 375 uS |
| gamma | 2.47 | 2.48 | 2.61 |
| gate density, sqrt(sv) | 10.5 nV/rtHz | 11.3 nV/rtHz | 11.7 nV/rtHz |
| integration phase | 397 ps | 266 ps | 200 ps |
| sqrt(sv / phase), the pair's noise if it integrated for that long | 526 uV | 691 uV | 830 uV |

The gamma of 2.5 is not a short-channel excess alone. In saturation at the start of the phase the kit's
model gives 1.5, and in triode at its end, where gm is small and the channel still makes its full thermal
noise, it gives up to 8.

The source makes a new Gaussian value every 40 ps (ts, a fifth of the shortest integration phase) over
the first 0.6 ns of each evaluation, and nothing elsewhere, since the input matters only while the latch
integrates. Each value comes from trrandom, redrawn in every reset, and is spread over a trapezoid 3 ts
wide so that the values join without a step. This has the low-frequency density of a trrandom source with
TS = ts. The seed is the run's, so every run at a corner repeats exactly. Two runs at tt checked these
choices: with the window doubled to 1.24 ns the sigma came to 544 +- 41 uV, and with ts = 20 ps to
637 +- 51 uV, against 645 +- 52 uV as built (500 decisions each). At ss_cold, where the latch integrates
longest, the doubled window gave 457 +- 33 uV against 420 +- 30 uV.

### Results

| run | ss_cold | tt | ff_hot |
|---|---|---|---|
| bench, 120 decisions | 752 +- 120 uV | 1084 +- 159 uV | 1301 +- 197 uV |
| bench with nper = 100, 500 decisions | 717 +- 57 uV | 982 +- 71 uV | 1158 +- 84 uV |
| trip of the same 500 decisions | 44 +- 63 uV | 80 +- 74 uV | -7 +- 82 uV |
| sqrt(sv / phase), from the table above | 526 uV | 691 uV | 830 uV |
| design review's estimate, 4kT / (gm T_int) | 0.97 mV | 1.25 mV | 1.42 mV |

The runs are benches/latch_noise.sp alone at each corner (lcm 0.24 V, levels 1 mV apart), schematic,
2026-12-25, and the same deck with `.param nper = 100`. The sigma is 1.36 to 1.42 times sqrt(sv / phase),
so the latch integrates its input pair's noise for about half the phase defined above. It lies within the
design review's estimate (X1), which took gm at the static point of the old .noise deck (xa near 1.13 V,
M1 in triode). The trips are zero within their uncertainty, as they should be for a nominal latch.

The gate sources draw Gaussian values (trrandom of type 2). The figures of the two window checks above and
of the regenerative pairs below were made with uniform values of a third of the power (type 1, see
doc/failures.md), so their sigmas read 0.58 of their value, while their ratios to each other stand.

The comparator's noise row divides the latch's sigma by the preamplifier's gain at the latch's edge
(doc/sar_comparator.md, Noise at the decision). There the latch adds 26, 45 and 65 uV at ss_cold, tt and
ff_hot, 3 to 9 % of the noise power, and 15 % at ff, 1.08 V, 85 C, where the gain is least.

Every decision resolved before it was read, at every corner. The bench prints the count of those that
did not as `undecided`. Such a decision would leave the SR latch at the previous one.

### The regenerative pairs

The gates of M3 to M6 are inside the block, so the bench cannot reach them. We estimated their share at tt
with a copy of the netlist that has a gate source on each device of one pair, sized the same way from a
copy of that device along its own phase (M3 and M4 over the integration phase, M5 and M6 over an equal
time after it, since they are off before), with the input pair silent. The runs had 300 decisions each
(schematic, 2026-12-25).

| pair | gm0 | gamma | gate density | sigma at the latch's input |
|---|---|---|---|---|
| M1, M2 (the bench) | 324 uS | 2.48 | 11.3 nV/rtHz | 645 +- 52 uV |
| M3, M4 | 120 uS | 1.49 | 14.4 nV/rtHz | 328 +- 32 uV |
| M5, M6 | 260 uS | 0.78 | 7.1 nV/rtHz | 222 +- 26 uV |
| all three, in power | | | | 757 uV |

The regenerative pairs thus add about 17 % to the bench's figure at tt. The bench leaves them out. With
them the latch's share of the comparator's noise at tt grows from 45 to about 53 uV, which adds about 2 uV
to the comparator's 180 uV. If they add as much at ff, 1.08 V, 85 C (not simulated there), the latch's share
there grows from 90 to about 106 uV and the comparator's 231 uV to about 237 uV.

### Run time

One run of the bench at tt takes 12.0 s of CPU (0.20 min), of which about 1.5 s is the start and the
integration-phase analysis and about 0.1 s each decision. With 24 decisions a level the sigma is known to
about 15 %, which leaves the comparator's noise within 1 to 2.5 % in rms, since the latch's share of its
power is 5 to 16 %. The model bench runs 12 decisions a level on each run's own seeded latch, centred on its
trip (`lcentre`) at levels lscale sqrt(sv / phase) apart with lscale = 1, about 0.7 sigma, so that so short a
run keeps its levels on the slope of the S-curve at every corner (doc/sar_model.md). Each ten decisions a level
cost 5 s of CPU.

## Design failures

The design failures met while building this block are in `doc/failures.md`, with their causes and fixes.
