# sar_comparator

The comparator is a two-stage preamplifier (`sar_preamp`) driving a PMOS-input StrongARM latch
(`sar_latch`). The preamplifier holds the offset trim, the cal shorts and the equaliser's switches, and
`sar_eqpulse` makes the equaliser's pulse from the comparator's own clock (`doc/sar_eqpulse.md`). The latch
decides on clkd, the clock delayed by `sar_clkdelay` (`doc/sar_clkdelay.md`). `sar_comparator` only
instantiates the four and adds 5 fF of estimated wire on each inner node. The latch and its decision noise
are described in `doc/sar_latch.md`.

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
| sar_eqpulse | clk eq vdd vss |
| sar_clkdelay | clk clkd vdd vss |
| sar_comparator | inp inn vcm vref cal clk outp outn trim5..trim0 vdd vss |

outp = 1 when inp > inn + offset at the last evaluation (clkd high). The latch resets while clkd is
low, and its NAND SR latch holds the decision through the reset.

## Timing

The DAC moves on the falling edge of clk, and the equaliser holds both preamplifier stages from that edge
until the DAC has settled (18.4 ns at tt, 23.9 ns at ss_cold). The latch evaluates on clkd, which rises
Td after clk (21.0 ns at tt, 18.6 to 23.7 ns over the corners and crossings) and falls with it. The
controller reads the SR latch at the next falling edge of clk. The clock may be low for 45 to 55 % of its
71.4 ns period:
- at 45 % low the rising edge comes 32.1 ns after the falling one, and the preamplifier has the least time
  before the decision, 32.1 ns + Td less the equaliser's pulse (32 ns at ss_cold, 35 ns at tt). Its gain
  is then 0.95 of settled at ss_cold and its white noise power 1.11 times settled (doc/sar_clkdelay.md).
- at 55 % low the high phase is 32.1 ns, and the decision must have settled 5 ns before the falling edge,
  so Td + the latch's decision time must stay within 27.1 ns. At ss_cold that is 23.7 + 1.85 ns, which
  leaves 6.6 ns (row settle_margin).

| at the limits of the duty range (comparator bench, schematic) | ss_cold | tt | ff_hot |
|---|---|---|---|
| Td (clk to clkd) | 23.7 ns | 21.0 ns | 19.5 ns |
| decision time from clkd, 0.4 mV | 1.85 ns | 1.23 ns | 0.98 ns |
| settling before the read, 55 % low | 6.59 ns | 9.87 ns | 11.60 ns |
| gain at the decision, 45 % low (common mode 0.2 V) | 26.0 | 21.9 | 18.0 |
| memory check, 45 % and 55 % low | right, right | right, right | right, right |
| memory bias, 45 % and 55 % low | 0.0076, 0.0015 mV | -0.0003, -0.0012 mV | 0.0004, -0.0010 mV |
| the same at vdd 1.32 V, 45 % and 55 % low | right (0.0108 mV), right (0.0044 mV) | right, right | |

From `signoff sim signoff/hibiscus.toml comparator --corner CORNER --at duty=0.45,0.55`, schematic,
2026-12-25. The memory check at ss_cold and 1.32 V is the crossing where it came out wrong with a 45 % low
phase before the delay (0.166 mV against 0.156 mV); it is kept as the row comparator_memory_high_supply at
both ends of the duty range. With the decision about 20 ns later the preamplifier has recovered from the
DAC step to within about 10 uV.

## Preamplifier

### Bias
A PMOS follower from vcm and an NMOS follower put Vrb = vcm + Vsg - Vgs across Rb (209 kohm), so
Ib = 2.1 / 2.6 / 3.2 uA (ss_cold / tt / ff_hot) flows into the mirror Mb (5 fingers of 10u/2u).
Every current in the block is a number of mirror fingers: the first tail is 20 fingers (4 Ib), the
first-stage sinks 6 fingers (1.2 Ib) each, the second tail 40 (8 Ib), the second-stage sinks
2.4 Ib each and the trim replica's tail 10 fingers (2 Ib). Resistor currents times resistor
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

The preamp bench checks the release's own charge with an ideal pulse: a falling clock edge at 5 ns,
eq high for the next 10 ns and the input at the trip throughout (code 32). What is left at the rising
edge 35.7 ns after the falling one, referred to the input through the DC gain, is the offset left by the
release: 0.0008, 0.0003, 0.0002 and 0.0007 mV at ss_cold, tt, ff_hot and ff, 1.08 V, 85 C (preamp bench,
schematic, 2026-12-25). It is that of the nominal circuit, so it checks the symmetry only. The gain that
the preamplifier builds up from the real equaliser's release to the latch's edge is given in the noise
section below.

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

Schematic runs, `signoff sim signoff/hibiscus.toml preamp --corner CORNER` and
`signoff sim signoff/hibiscus.toml preamp --corner tt --at temp=-40,85`, 2026-12-25. The step at
tt moves by a factor of 1.004 from -40 to 85 C, against 1.29 for a unit taken from the tail.

The replica's pair dVt (0.82 mV over 14.4 um2) is 2.7 % of Vd. The copies of Ia and Ib each add
about 1 to 2 % of the step, since an error in Ia is amplified by Ia / dI (about 2), so the step
spreads by about 3.5 % from part to part (summed from the kit's dVt figures, not simulated). At ff_hot that leaves 17 % (about 5 sigma) under
the 0.8 mV limit of the step's window.

The step holds over temperature, and since the steering switches were sized to their bits' currents, so does the
trimmed offset. With every switch at 0.3u/0.13u, two of the 20 seeds of the trim_temp bench read +1.54 and -1.23 mV
at ss_cold at the other temperature (seeds 15 and 9, schematic, 2026-12-25). Most of that drift came from the bit-5
switches. At ss, -40 C a 0.3u/0.13u switch carried bit 5's 0.73 uA in weak inversion and dropped up to 0.35 V, so its
20 mV of dVt sigma decided whether Mu5 stayed saturated when cold. The carry error of 0.070 step at ss_cold was the
same loss. The switches of bits 3, 4 and 5 are now 0.6u, 1.2u and 2.4u wide, the bit-5 switch drops 4 mV at
ss_cold, and Mu5 keeps its whole current at every code. The input pair's current-factor mismatch (2 nm of length on
0.4 um and the mobility term) gives an offset that follows Id/gm, about 1.3 times larger at 85 C than at -40 C, but
it moves the trimmed offset by only about 0.16 mV of sigma (a single-device estimate). The measurements, and a
longer and a wider pair that were tried first, are in `doc/failures.md`.

In the start-up runs at ss_cold (`signoff sim signoff/hibiscus.toml startup --corner ss_cold
--samples 2 -j 2`, schematic, 2026-12-25) the two seeds found codes 34 and 38, with residuals of
-0.11 and +0.14 mV and offset changes over common mode of 0.016 and 0.032 mV.

### Gain budget

| figure | ss_cold | tt | ff_hot | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| gain, least over common mode 0 to 0.4 V | 26.9 | 21.6 | 16.9 | 14.0 |
| gain spread over common mode | 3.0 % | 4.8 % | 8.1 % | 5.4 % |
| first-stage output common mode (code 0, common mode 0.4 V) | 0.132 V | 0.144 V | 0.151 V | 0.130 V |
| output common mode | 0.227 V | 0.240 V | 0.247 V | 0.215 V |
| pair Vsd, least (common mode 0) | 0.376 V | 0.309 V | 0.238 V | 0.245 V |
| tail headroom at common mode 0.4 V | 0.170 V | 0.349 V | 0.536 V | 0.309 V |
| preamp and bias power | 46.6 uW | 66.9 uW | 91.8 uW | |

Schematic runs, `signoff sim signoff/hibiscus.toml preamp --corner CORNER` (the last column is
the row at ff_hot with vdd 1.08 V), 2026-12-25, the power after the trim replica's change. The gain spread grew with the larger first-stage
load, because the pair's output resistance
falls with its Vsd at low common mode and now matters against 49 kohm. It is largest at ff_hot,
where the pair has the least Vsd. The power is budgeted at tt (70 uW).

## Offset

The untrimmed sigma is summed from the kit's mismatch (PMOS dVt 2.2 mV um, NMOS 3.9 mV um, 2 nm
of length a device, rppd measured at 0.22 % for 90 um2 and scaled with area) and each device's DC
sensitivity, except the latch, whose share was simulated (below). It is worked at ss_cold, where
the row applies (A1 = 3.7, A2 = 7.6, Id/gm = 43 mV).

| source | sigma at its own node | referred to the input |
|---|---|---|
| input pair dVt | 2.32 mV | 2.32 mV |
| input pair length (2 nm in 0.4 um, 0.71 % a pair) | 0.71 % x 43 mV | 0.30 mV |
| first-stage sinks (0.40 mV dVt a pair, gm 0.85 of the pair's) | 0.34 mV | 0.34 mV |
| first-stage resistors (0.21 % a pair over 190 um2 at 0.13 V) | 0.28 mV at d1 | 0.08 mV |
| second pair dVt | 1.0 mV at d1 | 0.27 mV |
| second pair length (2 nm in 0.6 um) | 0.2 mV at d1 | 0.05 mV |
| second-stage sinks (0.56 mV dVt, gm/Id about 10, 2.4 Ib) | 0.15 mV at d1 | 0.04 mV |
| second-stage resistors (0.57 % a pair at 0.23 V) | 0.25 mV at d1 | 0.07 mV |
| latch, 6.0 mV at its input (simulated, below) | 0.79 mV at d1 | 0.21 mV |
| total | 1.85 mV at d1 after the pair | 2.39 mV |

Everything after the pair comes to 1.85 mV at the pair's drains, over the 1.3 mV sub-budget, but
to 0.50 mV at the input, because A1 is now 3.7. The total of 2.39 mV is within 2.5 mV. Five sigma
is 12.0 mV and seven sigma 16.7 mV, against the 18.0 mV trim range at ss_cold. The input pair alone
is 2.32 mV of it, so the total cannot fall much below 2.3 mV whatever is done after the pair.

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
node after a DAC step (see the failure notes). With the preamplifier's gain now 27 at ss_cold, the
latch's input-referred share is 0.21 mV.

### Start-up seeds
The start-up row judges the spread of the found code over 20 fixed seeds, and on those seeds the
input pair was drawn wide: in the earlier circuit, the delvto difference of the two input devices
had a standard deviation of 2.84 mV over the 20 seeds against the 2.32 mV expected (an operating
point of the start-up deck, ss_cold, schematic, 2026-12-25). At the 0.58 mV step of ss_cold that
is 4.9 codes from the input pair alone, against the 6.4-code row; the 20 seeds' own figure is row
trim_code_spread in `doc/results.md`. The pair cannot grow, because a larger pair changes the
input capacitance between the decision states by more than 5 fF (4.5u/0.6u gave 6.1 fF at
ss_cold), so the step was made larger instead: the replica keeps it within 0.5 to 0.8 mV at every
corner.

## Latch

The latch, its sizes and its decision noise are described in `doc/sar_latch.md`. Its offset is
6.0 mV at its own input (see the offset section), over the 5 mV budget, and reaches the
comparator's input divided by the preamplifier's gain.

## Noise at the decision

The preamplifier is linear and the equaliser resets it before every decision, so its noise at the
latch's edge follows from its step response. With g(t) its gain a time t after the equaliser's
release and h = dg/dt, a white input density S (one-sided) gives at the latch's edge t_d the
input-referred noise

    v_n^2 = S/2 x integral from 0 to t_d of h(u)^2 du / g(t_d)^2 + flicker + (sigma_latch / g(t_d))^2

For one pole of time constant tau the first term is S/(4 tau) x coth(t_d / (2 tau)). It falls to the
settled S/(4 tau) after a few time constants, and it is twice that at t_d = 1.1 tau, where the
preamplifier has had too little time to average its own noise. The flicker hardly changes within an
amplification, so it counts in full, and the latch's decision noise reaches the input over the gain at
its edge. The preamp command bench (`python3 -m model.bench preamp`, the equation in
`measure/decision_noise.py`) takes every term from its own runs, at input common mode 0.4 and 0 V and at
trim codes 0, 32 and 63, each at its own trip, and the noise row is the worst of the six.

| term | run |
|---|---|
| S, flicker | .noise of benches/preamp.sp from 100 Hz to 10 GHz |
| g(t), h, release, t_d | benches/decision.sp, a noise-free transient of the comparator with its equaliser and delayed latch clock |
| sigma_latch | benches/latch_noise.sp, the S-curve of 120 latch decisions at the preamplifier's output level (doc/sar_latch.md) |

The input-referred density has a floor near 7 MHz. Below it the excess over the floor is the flicker,
integrated from 244 Hz to 7 MHz: the record of the sndr row is 4096 conversions at 1 MS/s, whose first
bin is 244 Hz, and slower drift is an offset to it, while above half the 14 MHz decision rate the white
floor takes over. S is the rest of the density averaged with the weight |H|^2, so the equation gives the
.noise figure once the preamplifier has settled. That average includes the second stage, whose noise
referred to the input rises above 10 MHz and makes S about 9 % larger than the floor in rms.

The decision deck clocks two comparators as the comparator bench does (a kit sg13g2_buf_4 on a 1 ns-edge
source, 50 % duty unless a row sets `duty`). Both inputs sit 2 mV past the trip for a first decision and
step 5 ns before the falling edge to the trip plus and minus 0.25 mV. The difference of the two
preamplifier outputs over 0.5 mV is g(t): the release's own offset and the latch's reset kick, the same on
both since both latches decided alike, drop out of it. The release is the equaliser's gate falling through
vdd/2, and t_d is the latch's clock (clkd) crossing vdd/2. On a slow clkd edge the latch's own inverter
switches a little below mid-rail, so g and h are read 0.3 ns before t_d, ahead of its kick. The decks
read t_d from the simulation, so the figures follow sar_clkdelay's delay.

| at the latch's edge, worst case (common mode 0 V, code 32) | ss_cold | tt | ff_hot | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| equaliser's release after the falling edge | 23.9 ns | 18.5 ns | 14.8 ns | 19.4 ns |
| latch's edge after the rising edge (sar_clkdelay as it stands) | 0.11 ns | 0.03 ns | 0.03 ns | 0.05 ns |
| amplification, release to the read | 11.6 ns | 17.0 ns | 20.5 ns | 16.1 ns |
| white density S | 31.1 nV/rtHz | 38.1 nV/rtHz | 42.8 nV/rtHz | 45.8 nV/rtHz |
| gain g(t_d), and over the DC gain | 16.4, 0.60 | 17.9, 0.82 | 15.7, 0.92 | 12.0, 0.84 |
| white part at the edge | 210 uV | 221 uV | 242 uV | 274 uV |
| white part, settled | 142 uV | 185 uV | 223 uV | 235 uV |
| flicker, 244 Hz to 7 MHz | 69 uV | 77 uV | 84 uV | 83 uV |
| latch: sigma at its input, over g(t_d) | 796 uV, 48 uV | 1084 uV, 61 uV | 1301 uV, 83 uV | 1492 uV, 125 uV |
| noise at the latch's edge (row noise, at most 250 uV) | 226 uV | 242 uV | 269 uV | 313 uV |

Estimates from `signoff sim signoff/hibiscus.toml preamp --corner CORNER` (the last column is the run at
ff_hot with vdd 1.08 V), schematic, 2026-12-25, with sar_clkdelay still the placeholder of two
inverters. Common mode 0 V is the worse at every corner, because the gain is lower there, and code 32 the
worse by 1 to 2 %, since its white floor is higher while the end codes carry the trim units' gate-line
noise below their 0.7 to 0.8 MHz pole as flicker. The least gain at the latch's edge over the six cases,
row preamp_gain_decision, is 16.1, 17.6 and 15.3 at ss_cold, tt and ff_hot. With the placeholder the
latch decides on the clock's rising edge, so at ss_cold the preamplifier has about one time constant
and its white noise at the edge is 1.5 times its settled value, while at the fast corners it is within
10 % of settled and the settled noise, the flicker and the latch already fill the budget.

At the crossings of `benches/crossings.toml` (the preamp bench at each, schematic, 2026-12-25):

| crossing | noise at the latch's edge | least gain at the latch's edge |
|---|---|---|
| ff, 1.08 V, 85 C | 313 uV | 11.7 |
| ss, 1.32 V, -40 C | 183 uV | 26.2 |
| ss, bcs, 1.08 V, -40 C | 198 uV | 19.1 |
| ff, wcs, 1.32 V, 85 C | 280 uV | 15.0 |
| sf, -40 C | 185 uV | 23.1 |
| sf, 85 C | 312 uV | 12.0 |
| fs, -40 C | 183 uV | 25.6 |
| fs, 85 C | 309 uV | 13.0 |

The gain at the latch's edge is least at ff, 1.08 V, 85 C, and row preamp_gain_decision_duty holds it
there at 45 % and 55 % low phase (benches/decision.sp alone): 10.4 and 12.5 (`signoff sim
signoff/hibiscus.toml decision --corner ff_hot`, schematic, 2026-12-25).

The noise row misses at ff_hot and at every hot crossing. A later latch's edge helps only where the
preamplifier has not settled. At ff_hot the white part is already within 10 % of its settled value, and
the settled preamplifier, its flicker and the latch over the DC gain come to 250 uV there and to 271 uV
at ff, 1.08 V, 85 C, however late the latch decides. The lever is the first stage's gm within the
preamplifier's 70 uW, which lowers S and, through the gain, the latch's share.

### The equation checked
The noise check (`python3 -m model.bench noise_check`, benches/noise_check.sp) clocks the whole
comparator at 14 MHz, built from its blocks as sar_comparator is, with two seeded sources added: a
trrandom source of density S in series with inp (a new Gaussian value every 2 ns, whose sinc^2 roll-off
takes 1.5 % of the power that the preamplifier's band passes) and the latch's gate sources of
benches/latch_noise.sp between the preamplifier's outputs and the latch. It makes 300 decisions at five
levels within 1.2 times the expected sigma of the trip (common mode 0.4 V, code 32), reads each just
before the next falling edge and fits the S-curve with measure/scurve.py. The flicker is left out of both
sides, since over a run of 21 us it is an offset.

| noise check, tt, common mode 0.4 V, code 32 | |
|---|---|
| sigma of the S-curve of 300 decisions | 210 +- 22 uV |
| equation, the white part and the latch | 224 uV |
| difference | 0.64 standard deviations |
| equation with the flicker (the noise row's case) | 236 uV |

From `signoff sim signoff/hibiscus.toml noise_check --corner tt`, schematic, 2026-12-25 (estimates). Row
noise_equation_check holds the two within two of the S-curve's standard deviations, at tt only: the run
takes 4.9 min of CPU, 3.8 of them the 300 clocked decisions and the rest the noise row's own runs, and 300
decisions know the sigma to about 10 %, so the check tests the equation, not a corner's margin.

### Run time
One run at tt, `--samples 0`, one thread, schematic, 2026-12-25: the decision bench alone takes 18 s of CPU
for its six transients (reltol 1e-3, which moved g(t_d) by 0.03 % and the root of the integral of h^2 by
0.11 % from 1e-4); the preamp command bench 55 s, against 38 s before it ran the decision deck and the
spectra at common mode 0 V; the noise check 4.9 min.

## Figures

The rows of the preamp and comparator benches at each corner, and the start-up rows over their 20
seeds (trimmed offset, its change with common mode, the found code's spread), are in
`doc/results.md`, from the last CI run; the datasheet gathers them by corner.

## Design failures

The design failures met while building this block are in `doc/failures.md`, with their causes and fixes.
