# sar_comparator

The comparator is a two-stage preamplifier (`sar_preamp`) driving a PMOS-input StrongARM latch
(`sar_latch`). The preamplifier holds the offset trim, the cal shorts and the equaliser.
`sar_comparator` only instantiates the two and adds 5 fF of estimated wire on each inner node.

The input common mode falls from 0.4 V at D9 to about 0.01 V at D0, so the design aims at a gain
that does not move with the input common mode. The first stage takes the moving common mode and
gives a modest gain (A1 about 3.4 at tt) at a fixed output common mode near 0.15 V. The second
stage sees only that fixed level, so its gain (A2 about 6.7) stays put, and it lifts the signal
for the latch.

## Ports

| block | ports |
|---|---|
| sar_preamp | inp inn vcm vref cal eq outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss |
| sar_latch | inp inn clk outp outn vdd vss |
| sar_comparator | inp inn vcm cal clk outp outn trim5..trim0 vdd vss |

outp = 1 when inp > inn + offset at the last evaluation (clk high). The latch resets while clk is
low, and its NAND SR latch holds the decision through the reset.

## Preamplifier

### Bias
A PMOS follower from vcm and an NMOS follower put Vrb = vcm + Vsg - Vgs across Rb (209 kohm), so
Ib = 2.1 / 2.6 / 3.2 uA (ss_cold / tt / ff_hot) flows into the mirror Mb (5 fingers of 10u/2u).
Every current in the block is a number of mirror fingers: the first tail is 20 fingers (4 Ib), the
first-stage sinks 6 fingers (1.2 Ib) each, the second tail 40 (8 Ib), the second-stage sinks
2.4 Ib each and the trim replica's tail half a finger (Ib/10). Resistor currents times resistor
values then track Vrb and the rppd ratio over the corners, which is what fixes both output
common modes.

### First stage
The input pair keeps 1.8 um2 a device, for a dVt sigma of 2.3 mV (2.2 mV um in the kit), drawn
4.5u/0.4u. That shape keeps the change of input capacitance between the decision states under
5 fF, so the pair cannot grow.

The first stage sets the noise (see the noise section), and its noise referred to the input falls
with A1 = gm x Rl. The drains must stay near 0.15 V so that the pair keeps 0.2 V of Vsd at
common mode 0 at ff_hot, so a plain resistor load gives only A1 = (gm/Id) x 0.15 V, about 1.9 at
tt. Each load is therefore an rppd in parallel with an NMOS sink. The sink takes 1.2 Ib, 0.6 of
the pair's side current, and the resistor (190 squares of 1u, 49 kohm) carries the rest and
about 0.75 uA of trim current at the same 0.14 to 0.15 V. A1 is then 3.4 at tt and 3.7 at
ss_cold. The sinks are 8 fingers of 4.25u/5.6u (192 um2), biased by a diode of their own size
from 6 mirror fingers. They must stay saturated at 0.13 V, so they run in weak inversion, and
their gm is about 0.85 of the input device's at every corner. That shows in the noise and in the
offset (below). The swing clamp (Mk1, Mk2) stays, off at balance.

### Second stage
The second pair (16u/0.6u, 9.6 um2) sits at the first stage's drains, so its operating point does
not move with the input. Its load is a 56 kohm rppd (110 squares of 0.5 um) in parallel with an
NMOS sink carrying 2.4 Ib, 0.6 of the side current, so A2 is 2.5 times what a resistor alone
would give at the same 0.24 V. The sinks are 12 fingers of 2u/2u, mirrored from Mdn (5 of the
same fingers), for a small drain capacitance. The tail current (8 Ib, 21 uA at tt) sets how fast
the stage recovers from a 0.4 V step in the reset phase.

Two 10 fF cap_cmim sit across the outputs, one each way so that their bottom plates load both
sides alike. They put the output pole near 60 MHz, three times the first stage's, and take the
second stage's wideband noise from 215 to 192 uV at tt. Twice that capacitance gave 184 uV at
ff_hot against 223 uV, but it slowed the recovery after the equaliser's release (see the failure
notes).

### Equaliser
One NMOS (1u/0.13u) across d1p and d1n and one across outp and outn are on while eq = 1. eq
enters through an inverter pair, as cal and trim do. At the release each switch's channel charge
splits evenly between two like nodes, so it moves the common mode and not the difference. The
switches add about 1 fF to each node. The equaliser holds both stages at balance while the top
plates move after a decision, so the preamplifier starts every decision from zero rather than
from the last one's clipped output.

The preamp bench shows it with a falling clock edge at 5 ns, eq high for 10 ns and the decision
at the rising edge 35.7 ns after the falling one (code 32). Before the edge the input sits 50 mV
on the wrong side of the trip, so the preamplifier is clipped, and at the edge it steps to 0.5 mV
past the trip. The gain at the decision is the differential output at the rising edge over
0.5 mV. A run with the input at the trip throughout gives what the release leaves at the
decision, referred to the input through the DC gain.

| at the decision instant | ss_cold | tt | ff_hot | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| gain, least of common mode 0.4 and 0 V | 24.3 | 20.4 | 16.4 | 13.5 |
| DC gain at the same points | 27.3 | 21.8 | 17.1 | 14.2 |
| gain with eq held low, common mode 0 (the memory of the 50 mV) | -42.8 | -16.7 | 0.68 | -0.64 |
| offset left by the release | 0.0003 mV | 0.0002 mV | 0.0002 mV | 0.0007 mV |

These are the same preamp bench runs. The release offset is that of the nominal circuit, so it is a check of the symmetry only. With
eq held low the output at the decision still has the sign of the input before the edge.

### Trim
Code k puts k units toward d1n and 63 - k toward d1p, and a fixed unit always goes to d1p, so

outp = 1 when (inp - inn) + Vos - (k - 32) x step (+ step/2 while cal = 1) > 0,

with step = 2 Iu / gm of one input device. The controller sees the same code convention as
before.

A unit that is a fixed fraction of the tail current makes the step follow Id / gm, which grows by
1.29 times from -40 to 85 C while the offset it cancels hardly moves. The unit therefore comes
from a replica of the input pair. The replica's tail is 10 mirror fingers (2 Ib), and each of its
devices (9u/1.6u) carries Ib, which is the input devices' current density (2 Ib on 4.5u/0.4u,
half the W/L). An rppd divider from vref (26 segments of 21 kohm, 1.5 uA from vref) drives their
gates at 0.277 and 0.308 V, that is Vd = vref / 26 = 30.8 mV. Their current difference is then

dI = I_rt x tanh(Vd x (gm/Id) / 2)

and step = 2 Iu / gm is proportional to Vd x tanh(x) / x with x = Vd (gm/Id) / 2, about 0.3. The
tanh term changes by a few percent over temperature, and gm/Id of the pair and of the replica
track because they run at the same density.

Each replica drain sits on an NMOS diode (20u/4u). Mca copies Ia into node x, Mcb and the PMOS
mirror Mpx/Mpy put Ib back in, and the difference Ia - Ib is drawn from the diode Mpd2. Mpd2 is
120 fingers of the unit's 0.3u/10u, close to the 130 fingers of the array, so a unit (2 fingers)
is 1/60 of the difference. At an end code 64 units sit on one side, 1.07 times the difference.
The mirror is kept near 1:1 because any gain from the replica to the loads multiplies the
replica's noise at the end codes, where it no longer cancels between the two sides. Mpd2
carries 14 to 29 % more than Ia - Ib (ss_cold to ff_hot), because Mca's drain sits at x (0.6 to
1.0 V) and Mda's at its own gate. That is a fixed scale on the step and is part of the figures
below.

| at the operating point | ss_cold | tt | ff_hot |
|---|---|---|---|
| replica tail | 4.14 uA | 5.28 uA | 6.50 uA |
| replica difference Ia - Ib | 1.20 uA | 1.21 uA | 1.24 uA |
| Mpd2 current | 1.38 uA | 1.49 uA | 1.61 uA |
| unit Iu | 23.0 nA | 24.9 nA | 27.0 nA |
| Mpd2's 1/gm | 33 kohm | 37 kohm | 40 kohm |
| gate-line pole | 686 kHz | 836 kHz | 805 kHz |

The replica and its mirrors add about 11.5 uA, which raises the preamplifier's power to 66.9 uW
at tt (53.1 uW before).

### Gate line
The units' gate line is filtered by 20 kohm of rppd and 150 fF of cap_cmim. The units' own gate
capacitance (130 fingers, about 2.9 pF) and Mpd2's (about 2.7 pF) dominate, so most of the pole
comes from Mpd2's 1/gm against the whole gate capacitance, and the resistor moves it by about a
fifth. The pole was found from an AC run of the preamp bench's netlist at each corner with a
1 A AC current source added from vdd into x, as the -3 dB point of v(pd2) (hand deck with
`ngspice -b`, schematic, 2026-12-25). It sits within 0.69 to 0.84 MHz over the three corners.

At power-up x starts at vdd with both gate lines, and it must fall by Mpd2's Vsg (0.48 V at
ss_cold) before Mpd2 conducts. Only Mca's current discharges the 5.6 pF, so this is a slew and
not the small-signal pole. A hand transient of the preamp bench's netlist at ss_cold, supplies
and vref ramped in 100 ns, gives:

| current, to within 1 % (0.1 %) of its final value | ss_cold |
|---|---|
| Ib (Mb) and the replica's tail | 1.63 us (2.07 us) |
| Mpd2 | 2.14 us (2.66 us) |
| unit Iu (Mu0) | 2.22 us (2.75 us) |

The trim unit thus settles about 0.6 us after Ib. Ib itself takes 1.4 us with the trim reference
of half a finger, and the replica's 10 mirror fingers add about 12 % to the gate capacitance on
pb. The controller's first trim decision comes about 3.3 us after the supplies.

### Trim figures
| trim | ss_cold | tt | ff_hot | tt, -40 C | tt, 85 C |
|---|---|---|---|---|---|
| step | 0.580 mV | 0.635 mV | 0.663 mV | 0.635 mV | 0.637 mV |
| range (smaller reach from code 32) | 18.0 mV | 19.7 mV | 20.6 mV | 19.7 mV | 19.8 mV |
| carry error at 31 to 32 | 0.070 step | 0.008 step | 0.004 step | 0.008 step | 0.002 step |
| cal half step | 0.503 step | 0.498 step | 0.497 step | 0.499 step | 0.500 step |
| noise at code 0 | 151.3 uV | 189.8 uV | 217.7 uV | 156.4 uV | 219.8 uV |
| noise at code 32 | 151.8 uV | 192.1 uV | 222.9 uV | 156.0 uV | 224.3 uV |
| noise at code 63 | 151.7 uV | 189.7 uV | 217.9 uV | 156.2 uV | 219.9 uV |

Schematic runs, `signoff sim signoff/hibiscus.toml preamp --corner CORNER` and
`signoff sim signoff/hibiscus.toml preamp --corner tt --at temp=-40,85`, 2026-12-25. The step at
tt moves by a factor of 1.004 from -40 to 85 C, against 1.29 for a unit taken from the tail. The
noise at the end codes is within 2.3 % of code 32's at every corner.

The replica's pair dVt (0.82 mV over 14.4 um2) is 2.7 % of Vd. The copies of Ia and Ib each add
about 1 to 2 % of the step, since an error in Ia is amplified by Ia / dI (about 2), so the step
spreads by about 3.5 % from part to part (summed from the kit's dVt figures, not simulated). At ff_hot that leaves 5.6 % (about 1.6 sigma) under
the 0.70 mV limit.

In the start-up runs at ss_cold (`signoff sim signoff/hibiscus.toml startup --corner ss_cold
--samples 2 -j 2`, schematic, 2026-12-25) the two seeds found codes 34 and 38, with residuals of
-0.11 and +0.14 mV and offset changes over common mode of 0.016 and 0.032 mV.

### Trim unit still rising at the trim search
Cause: the first replica ran at Ib/10 into an Mpd2 of 6 fingers, so a unit was a third of the
difference (75 nA at tt). The gate line (250 kohm and 150 fF ahead of 2.9 pF, with Mpd2's
0.76 Mohm) had its pole near 60 kHz (2.6 us). The controller searches the trim word about
3.3 us after the supplies, while the unit current was still rising. At ss_cold, seed 1 found code
56 and read a residual of +1.99 mV, where +-1 mV is the limit.
Fix: the replica at 2 Ib, Mpd2 at 120 fingers (about 1:1) and 20 kohm in the gate line. The same
seed now finds code 34 with -0.11 mV.

### Gain budget

| figure | ss_cold | tt | ff_hot | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| gain, least over common mode 0 to 0.4 V | 26.9 | 21.6 | 16.9 | 14.0 |
| gain spread over common mode | 3.0 % | 4.8 % | 8.1 % | 5.4 % |
| first-stage output common mode (code 0, common mode 0.4 V) | 0.132 V | 0.144 V | 0.151 V | 0.130 V |
| output common mode | 0.227 V | 0.240 V | 0.247 V | 0.215 V |
| pair Vsd, least (common mode 0) | 0.376 V | 0.309 V | 0.238 V | 0.245 V |
| tail headroom at common mode 0.4 V | 0.170 V | 0.349 V | 0.536 V | 0.309 V |
| preamp and bias power | 37.2 uW | 53.1 uW | 72.5 uW | 49.5 uW |

Schematic runs, `signoff sim signoff/hibiscus.toml preamp --corner CORNER` (the last column is
the row at ff_hot with vdd 1.08 V), 2026-12-25. The gain spread grew with the larger first-stage
load, because the pair's output resistance
falls with its Vsd at low common mode and now matters against 49 kohm. It is largest at ff_hot,
where the pair has the least Vsd. The power is budgeted at tt (70 uW).

### Offset of the first stage
The sums of the offset section change with the new first stage. At ss_cold (A1 = 3.7, A2 = 7.6)
the sinks add 0.40 mV of dVt a pair (3.9 mV um over 192 um2, times the square root of 2) times
their gm over the pair's (0.85), 0.34 mV at the input. The loads (0.21 % a pair over 190 um2 at
0.13 V) give 0.08 mV. The second pair's 1.0 mV at d1 is now 0.27 mV at the input, and the latch's
6.0 mV is 0.79 mV at d1 and 0.21 mV at the input. Everything after the pair then sums to 1.85 mV
at the drains, over the 1.3 mV budget, but to 0.50 mV at the input, and the whole comparator to
2.39 mV with the pair's 2.32 and 0.30 mV, within 2.5 mV.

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

The preamplifier is a continuous-time amplifier, so its noise is estimated by .noise. The preamp
bench integrates the differential output noise from 1 kHz to 10 GHz, with the latch in reset as
the load, and divides it by the DC gain at the trip. It does so at trim codes 0, 32 and 63, each
at its own trip, and reports the worst. The latch's decision noise is measured elsewhere, from a
clocked transient, and is added over the preamplifier's gain. The bench no longer runs a .noise of
a latch held in evaluation, since that figure had no meaning for a StrongARM.

| preamp alone, at its input (preamp bench, schematic, 2026-12-25) | ss_cold | tt | ff_hot | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| code 0 | 153 uV | 191 uV | 218 uV | 231 uV |
| code 32 | 152 uV | 192 uV | 223 uV | 236 uV |
| code 63 | 153 uV | 191 uV | 219 uV | 231 uV |
| DC gain it divides by, least of the three | 27.7 | 22.6 | 18.4 | 14.8 |
| latch (1.0 / 1.25 / 1.4 mV at its input) over that gain | 36 uV | 55 uV | 76 uV | 95 uV |
| sum in power | 157 uV | 200 uV | 236 uV | 254 uV |

The previous circuit gave 222 / 280 / 328 uV for the preamplifier alone. Raising A1 from 1.9 to
3.4 took the figure at tt from 280 to 215 uV, and the output capacitors from 215 to 192 uV. About
40 % of the noise power at tt now lies below 10 MHz, and the band from 1 kHz to 100 kHz alone
gives 54 uV, nearly all of it the input pair's flicker noise, which only a larger pair would
lower. The rest is white noise of the first stage (pair, sinks and loads) and of the second
stage referred through A1. The first-stage sinks make about as much noise as the pair's own
channel, since their gm is 0.85 of the pair's, which is why A1 bought less than its square. The latch's share uses the figures measured for the latch at
its own input at ss_cold, tt and ff_hot; the ff, 1.08 V column takes the ff_hot figure.

The noise at ff_hot is over the 200 uV aimed at for the preamplifier alone, and the sum is within
250 uV at the three corners of the row but not at ff, 1.08 V, 85 C.

## Figures

Schematic runs, `signoff sim signoff/hibiscus.toml preamp --corner CORNER` and
`signoff sim signoff/hibiscus.toml comparator --corner CORNER`, 2026-12-25, with estimated wire
loads.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| trim step | 0.577 mV | 0.623 mV | 0.648 mV |
| trim range | 17.9 mV | 19.3 mV | 20.1 mV |
| carry error at 31 to 32 | 0.065 step | 0.007 step | 0.005 step |
| cal half step | 0.502 step | 0.498 step | 0.499 step |
| input capacitance (balanced) | 11.9 fF | 11.8 fF | 11.7 fF |
| input capacitance change | 4.35 fF | 4.57 fF | 4.74 fF |
| cal R x 4.8 pF | 86.4 ns | 19.5 ns | 10.9 ns |
| preamp and bias power | 37.2 uW | 53.1 uW | 72.5 uW |
| noise, preamp (.noise) and the latch's measured share | 157 uV | 200 uV | 236 uV |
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

### Noise figures read half in the new noise loop
Cause: the loop over trim codes took the gain from inputs moved by +-0.25 mV each way (1 mV of
difference) divided by 0.5 mV, the same slip that once halved every noise figure here
(doc/failures.md). The first run showed 97 uV at tt and a gain of 46.
Fix: the step divided by 1 mV; the gain now agrees with the DC section's (22.6 at tt).

### Trip search lost at the end codes once the gain doubled
Cause: the Newton search started from zero input. At code 0 the trip is near -20 mV, so with a
gain of 22 the start is clipped, the slope there is near zero, and the first step went to 0.3 V.
Fix: the search starts from (code - 32) x 0.6 mV and no step is larger than 5 mV. Three steps
then give the carry error to 0.001 step.

### Equaliser transient started from the wrong state
Cause: ngspice starts a transient from a source's dc value, not its pulse's first level, so the
input never sat 50 mV past the trip before the edge. The runs were also selected by comparing a
variable with a letter, which ngspice reads as a vector name, so two runs were alike.
Fix: the dc value is altered with the pulse, and the runs are numbered.

### Decisions after a DAC step with the equaliser (open)
The comparator bench still ties eq low, so its decisions depend on the preamplifier forgetting the
last one within 35 ns. With the higher gain and the slower first stage it forgets less. At tt the
decision-time pattern (10 mV on one side, then 0.4 mV on the other) leaves the preamplifier's
output at +1.8 mV where +9 mV is due, so the decisions are still right (1.24 to 1.26 ns), but the
output after the 0.4 V DAC step is +74 mV where -9 mV is due, and the three DAC-step decisions are
wrong.

We added an ideal eq pulse (high for 10 ns from each falling clock edge) to a copy of the
comparator deck, with the trips set to zero since the circuit is nominal. At tt the output is
then 8.4 mV at the decision-time edges and the decisions take 1.11 ns. After the DAC step,
however, the top plate (500 ohm and 4.7 pF in that deck) is still 4 mV (tt) to 7 mV (ss_cold)
from settled when eq falls, and the preamplifier follows that residue before it turns. The table
gives the preamplifier's output at the rising edge after the step, where it should be about
-9 mV (tt) and -11 mV (ss_cold):

| variant | noise at ff_hot | tt | ss_cold |
|---|---|---|---|
| first-stage sinks 0.6 of the side current, outputs 2 x 20 fF | 184 uV | +1.5 mV, wrong | |
| sinks 0.6, 2 x 10 fF (as drawn) | 223 uV | -3.0 mV | +3.7 mV, wrong |
| sinks 0.6, no output capacitors | 249 uV | -4.6 mV | +0.15 mV, right without margin |
| sinks 0.7, 2 x 10 fF | 210 uV | -2.0 mV | +6.9 mV, wrong |
| sinks 0.5, no output capacitors | | | -1.7 mV |

Schematic, 2026-12-25, the comparator deck's pattern run by hand with `ngspice -b` on the
netlists of `signoff sim signoff/hibiscus.toml comparator --corner CORNER`; the noise is the
preamp bench's figure at code 32.

Every variant quiet enough for the noise row needs a smaller residue at the release than this
deck leaves at 10 ns. With the circuit as drawn and eq held for 12, 14 and 16 ns, the output at
that edge at ss_cold is -2.4, -5.5 and -6.9 mV, right each time (same deck). We kept 2 x 10 fF as
a compromise and left the release time to the pulse generator.
Fix: none yet in this block. The comparator bench must drive eq from the pulse generator, and the
pulse must last until the top plates have settled to a few millivolts, 12 ns or more at ss_cold
with this deck's top-plate settling.
