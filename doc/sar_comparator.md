# sar_comparator

The comparator is a two-stage preamplifier (`sar_preamp`) driving a PMOS-input StrongARM latch
(`sar_latch`). The preamplifier holds the offset trim and the cal shorts. `sar_comparator` only
instantiates the two and adds 5 fF of estimated wire on each inner node.

The input common mode falls from 0.4 V at D9 to about 0.01 V at D0, so the design aims at a gain
that does not move with the input common mode. The first stage takes the moving common mode and
gives a small gain (A1 about 2.3) at a fixed output common mode near 0.15 V. The second stage sees
only that fixed level, so its gain (A2 about 5.2) stays put, and it lifts the signal for the latch.

## Ports

| block | ports |
|---|---|
| sar_preamp | inp inn vcm cal outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss |
| sar_latch | inp inn clk outp outn vdd vss |
| sar_comparator | inp inn vcm cal clk outp outn trim5..trim0 vdd vss |

outp = 1 when inp > inn + offset at the last evaluation (clk high). The latch resets while clk is
low, and its NAND SR latch holds the decision through the reset.

## Preamplifier

### Bias
The bias is unchanged from the first circuit. A PMOS follower from vcm and an NMOS follower put
Vrb = vcm + Vsg - Vgs across Rb (209 kohm), so Ib = 2.1 / 2.6 / 3.2 uA (ss_cold / tt / ff_hot)
flows into the mirror Mb (5 fingers of 10u/2u). Every current in the block is a number of
mirror fingers: the first tail is 20 fingers (4 Ib), the second tail 40 (8 Ib), the second-stage
sinks 2.4 Ib each. Resistor currents times resistor values then track Vrb and the rppd ratio over
the corners, which is what fixes both output common modes.

### First stage
The input pair keeps the area of the first circuit, 1.8 um2 a device, for a dVt sigma of 2.3 mV
(2.2 mV um a device in the kit). It is drawn 4.5u/0.4u rather than 6u/0.3u. The shape with less
overlap lowers the change of input capacitance between the decision states from 5.08 fF to
4.65 fF at tt, and the longer channel halves the share of the kit's 2 nm length mismatch.

The loads are plain rppd resistors, 93 squares of 1 um width (24 kohm). With 5.25 uA of pair
current and about 0.9 uA of trim current a side, the drains sit at 0.146 to 0.148 V at tt. The
gain is then A1 = (gm/Id) x I x Rl, about 2.3 at tt and 2.9 at ss_cold. Since the resistor is far
below the pair's output resistance, the pair's falling Vsd at low common mode costs little gain.
The first circuit's NMOS sinks on these nodes are gone, since their current mismatch went
straight into the offset and the resistors alone give the wanted A1. The swing clamp stays, off
at balance.

### Second stage
The second pair (16u/0.6u, 9.6 um2) sits at the first stage's drains, so its operating point does
not move with the input. Its load is a 56 kohm rppd (110 squares of 0.5 um) in parallel with an
NMOS sink carrying 2.4 Ib, 0.6 of the side current. The resistor then drops 0.24 V at tt while the
small-signal load is the full resistor, so A2 is 2.5 times what a resistor alone would give at the
same output level. The sinks are 12 fingers of 2u/2u, mirrored from Mdn (5 of the same fingers),
so their drain capacitance is about half of what the 4u/4u fingers of the previous circuit
would have at this current. That keeps the output's time constant near the previous one with the
larger resistor (see the failure notes).

The tail current (8 Ib, 21 uA at tt) was set by the DAC step in reset, not by gain (see the
failure notes): the second stage must recover from a 0.4 V step within the 35 ns reset phase.

### Trim
The trim is the first circuit's, with one change. Code k puts k units toward d1n and 63 - k
toward d1p, and a fixed unit always goes to d1p, so

outp = 1 when (inp - inn) + Vos - (k - 32) x step (+ step/2 while cal = 1) > 0,

with step = 2 Iu / gm of one input device. The unit is a fixed fraction of the tail current,
Iu = Itail / 540 (19 nA at tt), from 27 fingers in the reference Mpd2 (23 before). The new pair
shape has about 15 % less gm at ff_hot, which put the step at 0.79 mV there, and the unit was cut
by the same ratio. The controller sees the same code convention and needs no change.

### Gain budget

| figure | ss_cold | tt | ff_hot | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| gain, least over common mode 0 to 0.4 V | 14.9 | 12.1 | 9.86 | 8.38 |
| gain spread over common mode | 1.7 % | 3.4 % | 6.7 % | 4.9 % |
| first-stage output common mode (code 0, common mode 0.4 V) | 0.121 V | 0.143 V | 0.161 V | 0.136 V |
| output common mode | 0.227 V | 0.240 V | 0.247 V | 0.215 V |
| pair Vsd, least (common mode 0) | 0.391 V | 0.312 V | 0.229 V | 0.240 V |
| tail headroom at common mode 0.4 V | 0.170 V | 0.349 V | 0.536 V | 0.309 V |

The gain is lowest at the crossing of ff with the low supply. It falls with temperature because
gm/Id falls from 23 to 15 in both stages while the resistor voltages stay put. At 1.08 V the
supply current is 17 % lower than at 1.32 V (42.4 against 51.0 uA at ff, 85 C), so both resistor
voltages drop as well, and the output common mode with them. Schematic runs,
`signoff sim signoff/hibiscus.toml preamp --corner CORNER` and `--corner ff_hot --at vdd=1.08`,
2026-12-25. Over the eight crossings of `benches/crossings.toml` every preamp row is met, and the
next least gain is 9.15 at sf_hot. The comparator bench's DAC-step decisions are right at sf_cold
and ss_bcs_1v08_cold as well.

## Offset

The untrimmed sigma is summed from the kit's mismatch (PMOS dVt 2.2 mV um, NMOS 3.9 mV um, 2 nm
of length a device, rppd measured at 0.22 % for 90 um2 and scaled with area) and each device's DC
sensitivity, except the latch, whose share was simulated (below). It is worked at ss_cold, where
the row applies (A1 = 2.9, A2 = 5.2, Id/gm = 43 mV).

| source | sigma at its own node | referred to the input |
|---|---|---|
| input pair dVt | 2.32 mV | 2.32 mV |
| input pair length (2 nm in 0.4 um, 0.71 % a pair) | 0.71 % x 43 mV | 0.30 mV |
| first-stage resistors (0.31 % a pair at 0.15 V) | 0.47 mV at d1 | 0.16 mV |
| second pair dVt | 1.0 mV at d1 | 0.34 mV |
| second pair length (2 nm in 0.6 um) | 0.2 mV at d1 | 0.07 mV |
| second-stage sinks (0.56 mV dVt, gm/Id about 10, 2.4 Ib) | 0.15 mV at d1 | 0.05 mV |
| second-stage resistors (0.57 % a pair at 0.23 V) | 1.3 mV at outp, 0.25 mV at d1 | 0.09 mV |
| latch, 6.0 mV at its input (simulated, below) | 1.15 mV at d1 | 0.40 mV |
| total | 1.63 mV at d1 after the pair | 2.41 mV |

Everything after the pair comes to 1.63 mV at the pair's drains, over the 1.3 mV budget, and the
latch is the larger part of it. The total of 2.41 mV is within 2.5 mV, and five sigma is 12.1 mV
against the 13.3 mV trim range at ss_cold. The input pair alone is 2.32 mV of it, so the total
cannot fall much below 2.3 mV whatever is done after the pair.

### Latch share, simulated
We put a 10 mV gate shift on one latch device at a time in a copy of the netlist and searched the
trip with the comparator bench at ss_cold and common mode 0.4 V (schematic, 2026-12-25, the
preamplifier of the previous circuit, gain 13.6). The trip moved by 0.735 mV for the input pair
M1 (that is 10 mV over the preamplifier's gain), 0.43 mV for the PMOS regeneration M3, 0.30 mV
for the NMOS regeneration M5 and under 0.006 mV for the tail and the reset switches. At the
latch's input the weights are thus 1, 0.59 and 0.41, and the dVt terms sum to 1.8, 2.0 and
1.8 mV a pair, 3.2 mV together.

With mismatch left on in the latch alone (mm_ok = 0 on every device of the other blocks, six
seeds of the comparator bench's sample netlists), the trip spread was 0.44 mV rms at the input,
or 6.0 mV at the latch's input, more than the dVt terms give. The difference is likely the
current factor terms (2 nm of length and the mobility term) of the short, strongly driven
devices, which this run did not separate. Six seeds say little about
a sigma, so the 6.0 mV is known to about a third. With four times the area of M3 to M6 (4u/0.8u
and 8u/0.8u) the same six seeds gave 0.40 mV rms, a tenth less, so the regenerative pairs were
kept. A larger M1 would add gate capacitance to the preamplifier's outputs, which are the slow
node after a DAC step (see the failure notes). The gain raised in the second stage cuts the
latch's input-referred share to 0.40 mV.

### Start-up seeds
The start-up row judges the spread of the found code over 20 fixed seeds, and on those seeds the
input pair is drawn wide. We read the kit's delvto of both input devices on each seed's netlist
(an operating point of the start-up deck, ss_cold, schematic, 2026-12-25). Their difference has a
standard deviation of 2.84 mV over the 20 seeds against the 2.32 mV expected. At the 0.429 mV
step of ss_cold that is 6.62 codes from the input pair alone, over the 6.4-code row, however small
the rest is made. Over the 20 seeds of the drawn circuit the found offset ((k - 32) x step) less
the pair's difference has a standard deviation of 0.69 mV, which agrees with the 0.64 mV that the
table gives for everything but the pair's dVt.

The pair cannot grow within the 5 fF limit on the change of input capacitance. 4.5u/0.6u
(2.7 um2) changed it by 6.1 fF at ss_cold and 6.7 fF at ff_hot, 1.08 V, and 6u/0.45u by 6.6 and
7.2 fF (preamp bench, schematic, 2026-12-25). The step cannot grow either, since it is
proportional to Id/gm of the pair, and the ratio of 1.57 between ff_hot and ss_cold leaves only
4 % under the 0.70 mV limit at ff_hot. Meeting the row therefore needs a change outside sizes,
for example dummy devices that cancel the input pair's change of capacitance so that a larger
pair fits, or a trim unit whose current falls with temperature like gm/Id.

## Latch

The latch keeps the first circuit's topology. The clock is inverted inside by a kit inv_2,
since the PMOS tail conducts while its gate is low. In reset ckb pulls xa, xb, oa and ob to vss,
the two inverters give 1 to both NAND inputs, and the SR latch holds. The sizes now follow
matching rather than speed:

| device | size | reason |
|---|---|---|
| M1, M2 input pair | 6u/0.5u | 1.8 mV dVt sigma, the larger part of the latch's offset |
| M3, M4 PMOS regeneration | 2u/0.4u | at least 0.4 um long: length mismatch does not shrink with width |
| M5, M6 NMOS regeneration | 4u/0.4u | 1.6 um2, 4.4 mV dVt sigma, acting last |
| M7 to M10 reset | 0.5u/0.3u | their charge at the clock edge matches between the sides |

Decisions take 1.17 ns at tt and 1.69 ns at ss_cold for 0.4 mV past the trip, against 25 ns.
Latch power is 3.5 uW at tt. The latch's offset is 6.0 mV at its input (see the offset section),
over the 5 mV budget. It reaches the comparator's input divided by the preamplifier's gain.

## Noise

The noise row adds two estimates from .noise in power. The preamplifier's output noise, loaded by
the latch in reset and integrated from 1 kHz to 10 GHz, is divided by its DC gain. The latch's own
noise is taken from a second latch held in evaluation at the preamplifier's output level, as the
input-referred noise of the path to its integrating nodes xa and xb, integrated up to 5 GHz, and
divided by the same gain. The latch integrates its input for a fraction of the 0.95 to 1.7 ns it
takes to decide, so 5 GHz (the noise bandwidth of a 100 ps integration) overstates its noise. At
the metastable point the cross-coupled devices' noise is referred through the regenerative loop,
which also makes the figure large. A first try divided the integrated output noise of the latch by
its small DC gain (0.25) and gave no meaningful figure, because the regenerative pair's negative
conductance sets that gain.

| estimate (preamp bench, 2026-12-25, schematic) | ss_cold | tt | ff_hot |
|---|---|---|---|
| preamp alone, at its input | 222 uV | 280 uV | 328 uV |
| latch alone, at its own input, to 5 GHz | 4.23 mV | 3.64 mV | 3.66 mV |
| total at the comparator's input (row noise) | 354 uV | 402 uV | 475 uV |

These are twice the figures first recorded here. The bench took the preamplifier's gain for the noise from a 1 mV
differential step divided by 0.5 mV, so every input-referred figure read half; the model bench's own .noise of the
same circuit, referred to a differential source, showed it (doc/failures.md). The row noise (at most 250 uV, the
comparator's share of the SNDR budget) is missed at every corner and stands in signoff/pending. The model takes
these estimates for its decisions, and its SNDR still meets 57 dB at every corner (doc/datasheet.md).

## Figures

Schematic runs, `signoff sim signoff/hibiscus.toml preamp --corner CORNER` and
`signoff sim signoff/hibiscus.toml comparator --corner CORNER`, 2026-12-25, with estimated wire
loads.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| trim step | 0.429 mV | 0.557 mV | 0.673 mV |
| trim range | 13.3 mV | 17.3 mV | 20.9 mV |
| carry error at 31 to 32 | 0.014 step | 0.006 step | 0.004 step |
| cal half step | 0.501 step | 0.499 step | 0.497 step |
| input capacitance (balanced) | 10.4 fF | 10.4 fF | 10.5 fF |
| input capacitance change | 4.45 fF | 4.63 fF | 4.80 fF |
| cal R x 4.8 pF | 86.4 ns | 19.5 ns | 10.9 ns |
| preamp and bias power | 34.1 uW | 49.0 uW | 67.3 uW |
| noise, preamp and latch (.noise estimate) | 354 uV | 402 uV | 475 uV |
| decision time, 0.4 mV | 1.69 ns | 1.17 ns | 0.96 ns |
| margin after a 0.4 V DAC step | 33.8 ns | 34.5 ns | 34.7 ns |
| preamp output 0.3 ns before the edge after that step | -1.9 mV | -3.5 mV | |
| latch power | 2.8 uW | 3.5 uW | 4.7 uW |

The DAC-step margin counts from the output's crossing to the end of the evaluation, so it stays
near 34 ns even when the decision is close. The closer figure is the preamplifier's output just
before the edge that follows the 0.4 V step, with the input 0.4 mV past the trip: it should be
-0.4 mV times the gain (-6.0 mV at ss_cold) and has settled to a third of that. The previous
circuit had -2.1 mV at ss_cold and -3.2 mV at tt, read from the same run with its own sizes.

The trimmed part of the offset moves with common mode because the pair's gm moves with it (see
the failure note on the trim below). At a full end code the trip moves by 0.04 mV (ss_cold),
0.27 mV (tt) and 0.64 mV (ff_hot) from common mode 0.4 V to 0 (preamp bench, schematic,
2026-12-25). A trim word of a few codes from 32 moves by a tenth of that.

## Mismatch

Five mismatch samples of the comparator bench at trim code 32 (untrimmed), schematic,
`signoff sim signoff/hibiscus.toml comparator --corner CORNER --samples 5`, 2026-12-25, with the
previous second stage (sinks of 4u/4u fingers, Rl2 44u):

| sample | ss_cold, offset at 0.4 V | ss_cold, largest change to 0.2, 0.1, 0 V | ff_hot, offset at 0.4 V | ff_hot, largest change |
|---|---|---|---|---|
| 1 | -1.49 mV | 0.006 mV | -1.01 mV | 0.023 mV |
| 2 | 1.70 mV | 0.021 mV | 1.05 mV | 0.005 mV |
| 3 | -3.16 mV | 0.012 mV | -3.61 mV | 0.016 mV |
| 4 | 2.55 mV | 0.002 mV | 3.12 mV | 0.040 mV |
| 5 | 0.16 mV | 0.013 mV | -0.56 mV | 0.015 mV |
| sigma | 2.33 mV | | 2.50 mV | |

The spread agrees with the 2.41 mV summed above, though five samples say little about sigma. The
offset moves by 0.04 mV at most with common mode, against 2.36 mV in the first circuit's worst
seed, because the gain now changes by a few percent over common mode. These runs are untrimmed;
the change with the found trim word comes from the start-up runs.

The start-up runs on 20 seeds of the drawn circuit, `signoff sim signoff/hibiscus.toml startup
--corner CORNER --samples 20` (schematic, 2026-12-25), give:

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| sigma of the found trim code | 6.98 codes | 5.22 codes | 4.34 codes |
| largest change of the trimmed offset, 0.4 V to 0 V | 0.046 mV | 0.115 mV | 0.237 mV |

The code spread at ss_cold is over the 6.4-code row because of the input pair's draws on these
seeds (see the section on the start-up seeds).

## Design failures

### Two-stage preamp: input capacitance change over 5 fF with the 6u/0.3u pair
Cause: with the first stage's drains at 0.15 V, the input device's gate capacitance between the
fully-on and fully-off states differed by 5.08 fF at tt. The off device's gate sees the tail,
held by the other side, while the on device's gate is bootstrapped by its own source.
Fix: the same area drawn 4.5u/0.4u, with less overlap: 4.65 fF at tt, 4.82 fF at ff_hot.

### Trim step over 0.70 mV at ff_hot
Cause: the 4.5u/0.4u pair runs at twice the current density, so its gm at ff_hot is about 15 %
lower, and step = 2 Iu / gm reached 0.79 mV.
Fix: the reference Mpd2 went from 23 to 27 fingers, so Iu = Itail / 540: 0.43 to 0.67 mV.

### Wrong decision after a 0.4 V DAC step in reset
Cause: with a 10.5 uA second tail and a 20 um2 second pair, the first stage's drains (24 kohm
against the second pair's gate) and the second stage's outputs each settled with about 5 ns, and
the preamplifier was still 13 mV off at the clock edge after the step. The comparator decided
outp where outn was right.
Fix: the second tail doubled to 8 Ib and its pair shortened to 16u/0.6u. The DAC-step decisions
are right with 34 ns of margin at every corner.

### Gain under 8 at ff_hot after that fix
Cause: the shorter second pair and the halved load left 7.64 at ff_hot.
Fix: the second-stage resistor from 37 to 45 kohm, output common mode 0.24 V at tt: 8.83 at
ff_hot.

### Gain under 8 at ff, 1.08 V, 85 C
Cause: at the low supply the bias current is 17 % lower, and the output common mode fell from
0.253 V to 0.218 V. A2 follows the resistor's voltage, so the gain fell from 8.83 at ff_hot to
7.44 there.

The gain was raised by sending more of the side current into the sinks with a larger Rl2, which
keeps the output common mode. A larger Rl2 slows the output after a DAC step, and that decision
is close (see the figures), so each change was judged by the preamplifier's output 0.3 ns before
the edge that follows the step, with the input 0.4 mV past the trip:

| second stage | gain, ff 1.08 V 85 C | output before the edge, tt / ss_cold |
|---|---|---|
| previous: 10 sink fingers of 4u/4u (2 Ib), Rl2 44u | 7.44 | -3.2 / -2.1 mV |
| 14 fingers of 4u/4u (2.8 Ib), Rl2 73u | 10.3 | +2.0 mV at tt, wrong |
| 12 fingers of 4u/4u (2.4 Ib), Rl2 55u | 8.66 | -1.9 / +1.6 mV, wrong at ss_cold |
| second tail 48 fingers, 14 fingers of 4u/4u, Rl2 44u | 7.97 | -2.7 / -0.6 mV |
| second tail 48 fingers, 16 fingers of 2u/2u, Rl2 55u | 8.82 | -3.3 / -1.2 mV, 54 uW at tt |
| 13 fingers of 2u/2u (2.6 Ib), Rl2 63u | 9.08 | -3.0 / -0.4 mV |
| 12 fingers of 2u/2u (2.4 Ib), Rl2 55u | 8.38 | -3.5 / -1.9 mV |

The gain is from the preamp bench. The output is from the comparator bench's deck at tt and
ss_cold with its offset search left out (the trips set to 0, since the circuits are nominal),
schematic, 2026-12-25.

Fix: the last row. The shorter sink fingers halve the drain capacitance on the outputs, so the
larger resistor settles about as fast as the previous one, and the power is unchanged.

### Trim code spread over 6.4 codes at ss_cold (open)
Cause: the input pair's dVt on the 20 start-up seeds, 2.84 mV against 2.32 mV expected, which is
6.62 codes alone (see the section on the start-up seeds). The rest of the offset came to 0.69 mV
rms over the 20 seeds.

What was tried:

| change | result |
|---|---|
| second-stage gain raised by 12 % (drawn) | 6.98 codes on 20 seeds, against 6.92 before; of seeds 1 to 6 only seed 1 moved, by one code |
| latch M3 to M6 at four times the area | latch share 0.40 mV rms against 0.44 mV on six seeds |
| input pair 4.5u/0.6u or 6u/0.45u (2.7 um2) | input capacitance change 6.1 to 7.2 fF |
| input pair 3u/0.7u or 2.5u/0.8u (2.1 or 2.0 um2) | gain 6.2 and 5.5 at ff, 1.08 V; tail headroom 0.127 and 0.107 V at ss_cold; capacitance change 5.09 and 5.26 fF at ff_hot |

The 20-seed run is `signoff sim signoff/hibiscus.toml startup --corner ss_cold --samples 20`,
schematic, 2026-12-25; the pair sizes were run on the preamp bench.

Fix: none within sizes. The row needs one of the changes named at the end of the section on the
start-up seeds.

### Trimmed offset moves with common mode at ff_hot (open)
The trim is a current into the first stage's drains, so at the trip (d1p = d1n) it is referred to
the input as dI / gm of one input device. The loads and the pair's output resistance drop out,
because both drains sit at the same voltage there. The trip therefore follows gm alone, and gm
falls at low common mode because the pair's gm/Id falls with its Vsd.

The figures below are schematic runs of 2026-12-25. At ff_hot (preamp bench,
`signoff sim signoff/hibiscus.toml preamp --corner ff_hot`) the code-0 trip goes from -21.55 mV at
common mode 0.4 V to -22.19 mV at 0, 3.0 % larger. Over the same range the first-stage drains
rise by 1.0 %, so the tail current rises by about 1 % (the tail's output resistance) and partly
cancels the loss. A single 4.5u/0.4u input device in a plain ngspice deck (gate solved for
5.3 uA at each Vsd, ff_hot) has gm/Id 13.54 at Vsd 0.62 V and 13.08 at 0.23 V (3.4 %). We swept
the other shapes of the same 1.8 um2 area (3u/0.6u, 6u/0.3u, 2.25u/0.8u) and 2.5 to 10 uA, and
every one lost 3 to 6 %. Even 0.29 V to 0.62 V costs 2.4 %. A lower first-stage output level
alone would therefore remove only about a fifth of the shift, and the pair's shape cannot fix it
within the input-capacitance and matching limits.

Making the tail current rise faster at low common mode has the wrong trend over the corners.
The extra slope is about the same at every corner, while the gm/Id loss is largest at ff_hot,
where the pair has the least Vsd. At ss_cold the tail already sits at its knee (0.17 V at common
mode 0.4 V), and that knee cancels most of the loss there. These runs did not help:

| change | ss_cold | tt | ff_hot | ff_hot step |
|---|---|---|---|---|
| as drawn (mirror at L = 2u) | 0.04 mV | 0.27 mV | 0.64 mV | 0.673 mV |
| every mirror device on pb at L = 1u, same W/L | 0.14 mV | 0.16 mV | 0.57 mV | 0.694 mV |
| the same at L = 0.7u | 0.27 mV | 0.06 mV | 0.51 mV | 0.708 mV |
| 2 of the 20 tail fingers at L = 0.4u | 0.02 mV | 0.25 mV | 0.61 mV | 0.685 mV |

The figure is trim_cm_shift_mv of the preamp bench, run at each corner on the changed netlist.
Lengthening the tail to 4u, tried before, gave 0.75 mV at ff_hot.

The trim's share is also not the larger part of the start-up row. In the start-up run
(`signoff sim signoff/hibiscus.toml startup --corner ff_hot --samples 4`, schematic, 2026-12-25)
the offset moved from common mode 0.4 V to 0 by -0.05, -0.13, -0.23 and +0.19 mV at codes 38, 31,
27 and 35. At 0.02 mV a code, the trim explains at most 0.12 mV of these, with signs that do not
follow the code, so most of the movement is mismatch that depends on common mode. The comparator
bench's five untrimmed samples moved by 0.04 mV at most, and the difference between the two
benches is not yet understood.

Fix: none yet. It needs a trim current that scales with the pair's gm, or a pair Vsd that does
not depend on the input common mode, so the circuit stays as drawn until one of those is built.

### Where the trimmed offset's movement comes from
We shifted one device at a time by one sigma of each kit mismatch term (dVt, mobility, 2 nm of
length, 4 nm of width; 0.22 % for 90 um2 of rppd) in a copy of the preamplifier, and found the trip
at common mode 0.4 V and at 0 with the preamp bench's Newton search (DC, ff_hot, code 32,
schematic, 2026-12-25). The trimmed movement adds the trim's own part, 2.96 % of the offset it
cancels at 0.4 V. Terms under 3 uV are left out.

| device, term | offset at 0.4 V | own movement | trimmed movement |
|---|---|---|---|
| Mip or Min, dVt | 1.65 mV | 0 | 48 uV |
| Mip or Min, length | 0.26 mV | 11 uV | 19 uV |
| M2p or M2n, dVt | 0.41 mV | 30 uV | 18 uV |
| Msp or Msn, dVt | 0.13 mV | 8 uV | 4 uV |
| M2p or M2n, length | 0.10 mV | 7 uV | 4 uV |
| Rlp or Rln | 0.27 mV | 11 uV | 3 uV |
| Rl2p or Rl2n | 0.09 mV | 6 uV | 3 uV |
| sum (root of squares, both sides) | | 53 uV | 79 uV |

The preamplifier alone thus gives 79 uV of sigma, or about 0.17 mV for the worst of 20 seeds.
Two thirds of it is the trim's own move against the input pair's dVt, which no size can shrink
within the input-capacitance limit. The pair's output resistance (its length mismatch) is a small
share. The start-up runs moved about twice as much, so we repeated the DC search on the exact
netlists of the four start-up seeds (the start-up deck with the controller's trim and cal outputs
cut, the found code forced and DC sources on the top plates). The preamplifier's DC trip moved by
+0.07, -0.02, -0.16 and +0.07 mV, against -0.05, -0.13, -0.23 and +0.20 mV in the transient run.
The DC trip at 0.4 V sat at 1.36, 1.01, 1.17 and -0.99 mV, so after the trim about 1.1 mV (input
referred) of offset comes from outside the preamplifier's DC path, that is from the latch or from
the decision's dynamics. Referred through a gain that is 7 to 13 % lower at common mode 0, it
moves by -0.12, -0.11, -0.07 and +0.13 mV, which is the rest of the movement.

That 1.1 mV is not the latch's regenerative pairs. With M3/M4 at 6u/0.4u and M5/M6 at 12u/0.4u
(three times the area) the same four seeds found the same codes and moved by -0.04, -0.12, -0.22
and +0.17 mV, a tenth less, so the sizes were kept. Cal switch leakage is not a cause either: with
3 um long cal switches the run gave the same codes and movements to within 0.01 mV. The remaining
candidates are the latch's input pair and the kickback of the decision onto the top plates, which
float in the start-up bench but are driven through 500 ohm in the comparator bench. That
difference in drive is the likely reason the comparator bench moved by 0.04 mV at most. Both
runs are `signoff sim signoff/hibiscus.toml startup --corner ff_hot --samples 4` on a changed
copy of the netlist (schematic, 2026-12-25).
