# sar_comparator

The comparator is a two-stage preamplifier (`sar_preamp`) driving a PMOS-input StrongARM latch
(`sar_latch`). The preamplifier holds the offset trim and the cal shorts. `sar_comparator` only
instantiates the two and adds 5 fF of estimated wire on each inner node.

The input common mode falls from 0.4 V at D9 to about 0.01 V at D0, so the design aims at a gain
that does not move with the input common mode. The first stage takes the moving common mode and
gives a small gain (A1 about 2.3) at a fixed output common mode near 0.15 V. The second stage sees
only that fixed level, so its gain (A2 about 4.5) stays put, and it lifts the signal for the latch.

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
sinks 2 Ib each. Resistor currents times resistor values then track Vrb and the rppd ratio over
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
not move with the input. Its load is a 45 kohm rppd in parallel with an NMOS sink carrying 2 Ib,
about half the side current. The resistor then drops 0.24 V at tt while the small-signal load is
the full resistor, so A2 is twice what a resistor alone would give at the same output level.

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

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| gain, least over common mode 0 to 0.4 V | 13.3 | 10.8 | 8.83 |
| gain spread over common mode | 1.7 % | 3.4 % | 6.7 % |
| first-stage output common mode | | 0.147 V | |
| output common mode | 0.215 V | 0.236 V | 0.253 V |
| pair Vsd, least (common mode 0) | 0.391 V | 0.312 V | 0.229 V |
| tail headroom at common mode 0.4 V | 0.170 V | 0.349 V | 0.536 V |

The gain at ff_hot is the tight one. It falls because gm/Id falls from 23 to 15 with temperature
in both stages while the resistor voltages stay put.

## Offset

The untrimmed sigma is summed from the kit's mismatch (PMOS dVt 2.2 mV um, NMOS 3.9 mV um, 2 nm
of length a device, rppd measured at 0.22 % for 90 um2 and scaled with area) and each device's DC
sensitivity. It is worked at ss_cold, where the row applies (A1 = 2.9, A2 = 4.5, Id/gm = 43 mV).

| source | sigma at its own node | referred to the input |
|---|---|---|
| input pair dVt | 2.32 mV | 2.32 mV |
| input pair length (2 nm in 0.4 um, 0.71 % a pair) | 0.71 % x 43 mV | 0.30 mV |
| first-stage resistors (0.31 % a pair at 0.15 V) | 0.47 mV at d1 | 0.16 mV |
| second pair dVt | 1.0 mV at d1 | 0.34 mV |
| second pair length (2 nm in 0.6 um) | 0.2 mV at d1 | 0.07 mV |
| second-stage sinks (0.44 mV dVt, gm/Id about 10, 2 Ib) | 0.1 mV at d1 | 0.03 mV |
| second-stage resistors (0.45 % a pair at 0.22 V) | 1.0 mV at outp, 0.22 mV at d1 | 0.08 mV |
| latch, estimated 2.8 mV at its input (below) | 0.62 mV at d1 | 0.21 mV |
| total | 1.23 mV at d1 after the pair | 2.38 mV |

Everything after the pair comes to 1.23 mV at the pair's drains, within the 1.3 mV budget, and
the total of 2.38 mV is within 2.5 mV. Five sigma is 11.9 mV against the 13.3 mV trim range at
ss_cold.

The latch figure is an estimate, not a simulation. The input pair (6u/0.5u) gives 1.8 mV
directly. The regenerative pairs, now 0.4 um long (PMOS 2u/0.4u, 3.5 mV; NMOS 4u/0.4u, 4.4 mV),
were weighted by one half and one third for the gain the input pair builds before they act.
A run with a deliberate shift on each latch device is still to be made to confirm those weights.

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

Decisions take 1.16 ns at tt and 1.67 ns at ss_cold for 0.4 mV past the trip, against 25 ns.
Latch power is 3.6 uW at tt.

## Noise

The noise row is an estimate from .noise of the preamplifier loaded by the latch in reset: 124 uV
rms at tt. The latch's own noise is not in it yet. We tried a .noise run of the chain with the
latch held in evaluation at its balanced operating point, but there the regenerative pair's
negative conductance makes the small-signal DC gain from the input to oa/ob small (0.25), so
dividing the integrated output noise by it gives no input-referred figure. A latch estimate
needs the gain over the integration time instead. Divided by A1 x A2 of about 10, a latch kT/C
noise near 1 mV would add about 0.1 mV rms.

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
| input capacitance (balanced) | 10.1 fF | 10.1 fF | 10.2 fF |
| input capacitance change | 4.47 fF | 4.65 fF | 4.82 fF |
| cal R x 4.8 pF | 87.9 ns | 52.9 ns | 46.5 ns |
| preamp and bias power | 34.1 uW | 49.0 uW | 67.3 uW |
| noise, preamp only (.noise) | 114 uV | 124 uV | 169 uV |
| decision time, 0.4 mV | 1.67 ns | 1.16 ns | 0.96 ns |
| margin after a 0.4 V DAC step | 33.9 ns | 34.5 ns | 34.7 ns |
| latch power | 2.9 uW | 3.6 uW | 4.7 uW |

The trimmed part of the offset moves with common mode because the pair's gm moves with it (see
the failure note on the trim below). At a full end code the trip moves by 0.04 mV (ss_cold),
0.27 mV (tt) and 0.64 mV (ff_hot) from common mode 0.4 V to 0 (preamp bench, schematic,
2026-12-25). A trim word of a few codes from 32 moves by a tenth of that.

## Mismatch

Five mismatch samples of the comparator bench at trim code 32 (untrimmed), schematic,
`signoff sim signoff/hibiscus.toml comparator --corner CORNER --samples 5`, 2026-12-25:

| sample | ss_cold, offset at 0.4 V | ss_cold, largest change to 0.2, 0.1, 0 V | ff_hot, offset at 0.4 V | ff_hot, largest change |
|---|---|---|---|---|
| 1 | -1.49 mV | 0.006 mV | -1.01 mV | 0.023 mV |
| 2 | 1.70 mV | 0.021 mV | 1.05 mV | 0.005 mV |
| 3 | -3.16 mV | 0.012 mV | -3.61 mV | 0.016 mV |
| 4 | 2.55 mV | 0.002 mV | 3.12 mV | 0.040 mV |
| 5 | 0.16 mV | 0.013 mV | -0.56 mV | 0.015 mV |
| sigma | 2.33 mV | | 2.50 mV | |

The spread agrees with the 2.38 mV summed above, though five samples say little about sigma. The
offset moves by 0.04 mV at most with common mode, against 2.36 mV in the first circuit's worst
seed, because the gain now changes by a few percent over common mode. These runs are untrimmed;
the change with the found trim word comes from the start-up runs.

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
