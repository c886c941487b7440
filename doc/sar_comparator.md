# sar_comparator

The comparator is a two-stage preamplifier (`sar_preamp`) driving a PMOS-input StrongARM latch
(`sar_latch`). The preamplifier holds the offset trim, the cal shorts and the equaliser's switches, and
`sar_eqpulse` makes the equaliser's pulse from the comparator's own clock (`doc/sar_eqpulse.md`). The latch
decides on clkd, the clock delayed by `sar_clkdelay` (`doc/sar_clkdelay.md`). `sar_comparator` only
instantiates the four and adds 5 fF of estimated wire on each inner node. The latch and its decision noise
are described in `doc/sar_latch.md`.

The input common mode falls from 0.4 V at D9 to about 0.01 V at D0, so the design aims at a gain
that does not move with the input common mode. The first stage takes the moving common mode and
gives a modest gain (A1 about 3.3 at tt) at a fixed output common mode near 0.15 V. The second
stage sees only that fixed level, so its gain (A2 about 8.1 at tt) stays put, and it lifts the signal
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

The table is of the circuit before the first stage took 6 Ib. With 6 Ib in the first stage and 6 Ib in
the second, the comparator bench at ss_cold and tt (50 % and 55 % low, and 45 % and 55 % low at vdd 1.32 V,
schematic, 2026-12-25) reads the same Td, decision time and settling before the read to within 0.02 ns, a gain
at the latch's edge of 32.2 and 26.4 at 55 % low, and every memory check right, with biases within 0.01 mV.

## Preamplifier

### Bias
A PMOS follower from vcm and an NMOS follower put Vrb = vcm + Vsg - Vgs across Rb (209 kohm), so
Ib = 2.1 / 2.6 / 3.2 uA (ss_cold / tt / ff_hot) flows into the mirror Mb (5 fingers of 10u/2u).
Every current in the block is a number of mirror fingers: the first tail is 30 fingers (6 Ib), the
first-stage sinks 9 fingers (1.8 Ib) each, the second tail 30 (6 Ib), the second-stage sinks
2 Ib each and the trim replica's tail 10 fingers (2 Ib). The first stage sets the noise, so it
gets as much of the current as the second stage can give up (see "Noise at the decision"). Resistor currents times resistor
values then track Vrb and the rppd ratio over the corners, which is what fixes both output
common modes.

### First stage
The input pair keeps 1.8 um2 a device, for a dVt sigma of 2.3 mV (2.2 mV um in the kit), drawn
5.4u/0.33u. The change of input capacitance between the decision states follows the gate area and
must stay under 5 fF, so the pair cannot grow. With 3 Ib a side it runs at the current density that
4.5u/0.4u had at 2 Ib, so its Vsg, and with it the tail's headroom at ss_cold, stay where they were,
while its gm is 1.46 times that of the earlier 4.5u/0.4u pair at 2 Ib (116 against 79 uS at tt, from an
operating point of the preamp deck).

The first stage sets the noise (see the noise section), and its noise referred to the input falls
with A1 = gm x Rl. The drains must stay near 0.15 V so that the pair keeps 0.2 V of Vsd at
common mode 0 at ff_hot, so a plain resistor load gives only A1 = (gm/Id) x 0.15 V, about 1.9 at
tt. Each load is therefore an rppd in parallel with an NMOS sink. The sink takes 1.8 Ib, 0.6 of
the pair's side current, and the resistor (126 squares of 1u, about 33 kohm) carries the rest and
about 1.1 uA of trim current at the same 0.14 to 0.15 V. A1 is then 3.3 at tt and 3.6 at
ss_cold. The sinks are 12 fingers of 4.25u/5.6u (288 um2), biased by a diode of their own size
from 9 mirror fingers. They must stay saturated at 0.13 V, so they run in weak inversion, and
their gm is about 0.88 of the input device's at every corner. That shows in the noise and in the
offset (below). The swing clamp (Mk1, Mk2) stays, off at balance.

### Second stage
The second pair (16u/0.6u, 9.6 um2) sits at the first stage's drains, so its operating point does
not move with the input. Its load is an rppd of about 89 kohm (176 um of 0.5 um) in parallel
with an NMOS sink carrying 2 Ib, 2/3 of the side current, so A2 is 3 times what a resistor alone
would give at the same 0.23 V. The sinks are 10 fingers of 2u/2u, mirrored from Mdn (3 of the
same fingers, fed from 3 mirror fingers), for a small drain capacitance. The tail current (6 Ib,
16 uA at tt) sets how fast the stage recovers from a 0.4 V step in the reset phase. It was 8 Ib
until 2 Ib of it went to the first stage. The second stage's noise reaches the input divided by
A1, so the larger load resistor and the smaller current cost little there, and the memory check
after a DAC step still comes out right at 45 and 55 % low phase (see Timing). The latch's decision
noise reaches the input divided by the whole gain, and at ff, 1.08 V, 85 C, where the gain is least,
it is the largest share after the first stage. The sink's larger share of the side current raises
A2 by about 12 % there at the same current.

Two 10 fF cap_cmim sit across the outputs, one each way so that their bottom plates load both
sides alike. They put the output pole near 60 MHz, three times the first stage's (before the load
resistor grew by 60 %; the pole is now lower, not measured), and take the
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
devices (10u/1.5u) carries Ib, which is the input devices' current density (3 Ib on 5.4u/0.33u,
three times the W/L). An rppd divider from vref (18 segments of 30 kohm, 1.5 uA from vref) drives their
gates at 0.267 and 0.311 V, that is Vd = vref / 18 = 44 mV. Their current difference is then

dI = I_rt x tanh(Vd x (gm/Id) / 2)

and step = 2 Iu / gm is proportional to Vd x tanh(x) / x with x = Vd (gm/Id) / 2, about 0.45. The
tanh term changes by a few percent over temperature, and gm/Id of the pair and of the replica
track because they run at the same density. Vd was vref / 26 while the pair carried 2 Ib. The pair's
gm grew 1.46 times with its current, and the larger Vd keeps the step where it was.

Each replica drain sits on an NMOS diode (20u/4u). Mca copies Ia into node x, Mcb and the PMOS
mirror Mpx/Mpy put Ib back in, and the difference Ia - Ib is drawn from the diode Mpd2. Mpd2 is
120 fingers of the unit's 0.3u/10u, close to the 130 fingers of the array, so a unit (2 fingers)
is 1/60 of the difference. At an end code 64 units sit on one side, 1.07 times the difference.
The mirror is kept near 1:1 because any gain from the replica to the loads multiplies the
replica's noise at the end codes, where it no longer cancels between the two sides. Mpd2
carries 12 to 24 % more than Ia - Ib (ss_cold to ff_hot), because Mca's drain sits at x (0.6 to
1.0 V) and Mda's at its own gate. That is a fixed scale on the step and is part of the figures
below.

| at the operating point | ss_cold | tt | ff_hot |
|---|---|---|---|
| replica tail | 4.15 uA | 5.29 uA | 6.51 uA |
| replica difference Ia - Ib | 1.81 uA | 1.82 uA | 1.89 uA |
| Mpd2 current | 2.02 uA | 2.19 uA | 2.34 uA |
| unit Iu | 33.8 nA | 36.6 nA | 39.3 nA |
| Mpd2's 1/gm | 27 kohm | 30 kohm | 33 kohm |
| gate-line pole | 995 kHz | 952 kHz | 921 kHz |

From an operating point and an AC run of the preamp bench's netlist at each corner (hand deck with
`ngspice -b`, schematic, 2026-12-25, common mode 0.4 V, code 32). The replica and its mirrors add about
12 uA. The preamplifier's power is 68.3 uW at tt.

### Gate line
The units' gate line is filtered by 20 kohm of rppd and 150 fF of cap_cmim. The units' own gate
capacitance (130 fingers, about 2.9 pF) and Mpd2's (about 2.7 pF) dominate, so most of the pole
comes from Mpd2's 1/gm against the whole gate capacitance, and the resistor moves it by about a
fifth. The pole was found from an AC run of the preamp bench's netlist at each corner with a
1 A AC current source added from vdd into x, as the -3 dB point of v(pd2) (hand deck with
`ngspice -b`, schematic, 2026-12-25). It sits within 0.92 to 1.0 MHz over the three corners, up from
0.69 to 0.84 MHz when the unit carried 2/3 of its current.

At power-up x starts at vdd with both gate lines, and it must fall by Mpd2's Vsg (0.48 V at
ss_cold) before Mpd2 conducts. Only Mca's current discharges the 5.6 pF, so this is a slew and
not the small-signal pole. A hand transient of the preamp bench's netlist at ss_cold, supplies
and vref ramped in 100 ns, gave the following for the circuit before the first stage took 6 Ib. It was not rerun: Mca's
current Ia is now about 9 % larger, and Mpd2's Vsg a little higher.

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
| step | 0.591 mV | 0.636 mV | 0.658 mV | 0.642 mV | 0.633 mV |
| range (smaller reach from code 32) | 18.3 mV | 19.7 mV | 20.4 mV | 19.9 mV | 19.6 mV |
| carry error at 31 to 32 | 0.002 step | 0.003 step | 0.0004 step | 0.006 step | 0.0005 step |
| cal half step | 0.498 step | 0.497 step | 0.499 step | 0.499 step | 0.500 step |

Schematic runs, `signoff sim signoff/hibiscus.toml preamp --corner CORNER` and
`signoff sim signoff/hibiscus.toml preamp --corner tt --at temp=-40,85`, 2026-12-25. The step at
tt moves by a factor of 0.986 from -40 to 85 C, against 1.29 for a unit taken from the tail.

The replica's pair dVt (0.80 mV over 15 um2) is 1.8 % of Vd. The copies of Ia and Ib each add
about 1 to 2 % of the step, since an error in Ia is amplified by Ia / dI (about 2), so the step
spreads by about 3 % from part to part (summed from the kit's dVt figures, not simulated). At ff_hot that leaves 22 % (about 7 sigma) under
the 0.8 mV limit of the step's window.

The step holds over temperature, and since the steering switches were sized to their bits' currents, so does the
trimmed offset. With every switch at 0.3u/0.13u, two of the 20 seeds of the trim_temp bench read +1.54 and -1.23 mV
at ss_cold at the other temperature (seeds 15 and 9, schematic, 2026-12-25). Most of that drift came from the bit-5
switches. At ss, -40 C a 0.3u/0.13u switch carried bit 5's 0.73 uA in weak inversion and dropped up to 0.35 V, so its
20 mV of dVt sigma decided whether Mu5 stayed saturated when cold. The carry error of 0.070 step at ss_cold was the
same loss. The switches of bits 3, 4 and 5 are now 0.6u, 1.2u and 2.4u wide, and the bit-5 switch dropped 4 mV at
ss_cold with the unit of 23 nA. The unit is now 34 nA there, so the drop is about 6 mV (scaled, not simulated), and
Mu5 keeps its whole current at every code. The input pair's current-factor mismatch (2 nm of length on 0.33 um and
the mobility term) gives an offset that follows Id/gm, about 1.3 times larger at 85 C than at -40 C, but it moves
the trimmed offset by only about 0.19 mV of sigma (a single-device estimate, 0.16 mV for the 0.4 um pair). The measurements, and a
longer and a wider pair that were tried first, are in `doc/failures.md`.

In the start-up runs at ss_cold (`signoff sim signoff/hibiscus.toml startup --corner ss_cold
--samples 2 -j 2`, schematic, 2026-12-25) the two seeds found codes 34 and 38, with residuals of
-0.11 and +0.14 mV and offset changes over common mode of 0.016 and 0.032 mV.

### Gain budget

| figure | ss_cold | tt | ff_hot | ff, 1.08 V, 85 C |
|---|---|---|---|---|
| gain, least over common mode 0 to 0.4 V | 31.9 | 25.5 | 20.1 | 16.8 |
| gain spread over common mode | 3.4 % | 5.2 % | 8.5 % | 5.7 % |
| first-stage output common mode (code 0, common mode 0.4 V) | 0.133 V | 0.145 V | 0.152 V | 0.130 V |
| output common mode | 0.232 V | 0.239 V | 0.242 V | 0.212 V |
| pair Vsd, least (common mode 0) | 0.385 V | 0.318 V | 0.247 V | 0.254 V |
| tail headroom at common mode 0.4 V | 0.162 V | 0.341 V | 0.527 V | 0.301 V |
| preamp and bias power | 47.6 uW | 68.3 uW | 93.7 uW | |

Schematic runs, `signoff sim signoff/hibiscus.toml preamp --corner CORNER` (the last column is
the crossing ff_1v08_hot of `benches/crossings.toml`), 2026-12-25. The gain spread comes from the pair's
output resistance, which falls with its Vsd at low common mode and matters against the first-stage
load. It is largest at ff_hot, where the pair has the least Vsd, and at the crossing ff, wcs, 1.32 V,
85 C it reads 9.5 % against the row's 10 %. The shorter pair (0.33 um) took it from 8.2 to 8.5 % at
ff_hot. The power is budgeted at tt (70 uW).

## Offset

The untrimmed sigma is summed from the kit's mismatch (PMOS dVt 2.2 mV um, NMOS 3.9 mV um, 2 nm
of length a device, rppd measured at 0.22 % for 90 um2 and scaled with area) and each device's DC
sensitivity, except the latch, whose share was simulated (below). It is worked at ss_cold, where
the row applies (A1 = 3.6, A2 = 9.1, Id/gm = 43 mV).

| source | sigma at its own node | referred to the input |
|---|---|---|
| input pair dVt (1.78 um2 a device) | 2.33 mV | 2.33 mV |
| input pair length (2 nm in 0.33 um, 0.86 % a pair) | 0.86 % x 43 mV | 0.37 mV |
| first-stage sinks (0.33 mV dVt a pair, gm 0.88 of the pair's) | 0.29 mV | 0.29 mV |
| first-stage resistors (0.26 % a pair over 126 um2 at 0.13 V) | 0.34 mV at d1 | 0.09 mV |
| second pair dVt | 1.0 mV at d1 | 0.28 mV |
| second pair length (2 nm in 0.6 um) | 0.2 mV at d1 | 0.06 mV |
| second-stage sinks (0.62 mV dVt, gm/Id about 10, 2 Ib) | 0.19 mV at d1 | 0.05 mV |
| second-stage resistors (0.45 % a pair at 0.23 V) | 0.18 mV at d1 | 0.05 mV |
| latch, 6.0 mV at its input (simulated, below) | 0.66 mV at d1 | 0.18 mV |
| total | 1.66 mV at d1 after the pair | 2.40 mV |

Everything after the pair comes to 1.66 mV at the pair's drains, over the 1.3 mV sub-budget, but
to 0.46 mV at the input, because A1 is 3.6. The total of 2.40 mV is within 2.5 mV. Five sigma
is 12.0 mV and seven sigma 16.8 mV, against the 18.3 mV trim range at ss_cold. The pair's shorter
length adds 0.07 mV to the length term, and the larger first-stage sinks take about as much off
theirs (A1, A2 and gm ratios from operating points of the preamp deck, schematic, 2026-12-25). The input pair alone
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
| equaliser's release after the falling edge | 23.8 ns | 18.4 ns | 15.0 ns | 19.4 ns |
| latch's edge after the rising edge (Td of sar_clkdelay) | 23.7 ns | 21.0 ns | 19.5 ns | 19.3 ns |
| amplification, release to the latch's edge | 35.3 ns | 38.0 ns | 40.0 ns | 35.4 ns |
| white density S | 26.8 nV/rtHz | 31.3 nV/rtHz | 35.1 nV/rtHz | 37.6 nV/rtHz |
| gain g(t_d), and over the DC gain | 31.2, 0.97 | 25.4, 0.99 | 20.1, 0.99 | 16.7, 0.99 |
| white part at the edge | 126 uV | 156 uV | 187 uV | 196 uV |
| white part, settled | 123 uV | 154 uV | 185 uV | 194 uV |
| flicker, 244 Hz to 7 MHz | 69 uV | 79 uV | 85 uV | 84 uV |
| latch: sigma at its input, over g(t_d) | 796 uV, 26 uV | 1122 uV, 45 uV | 1301 uV, 65 uV | 1492 uV, 90 uV |
| noise at the latch's edge, worst of the six cases (row noise, at most 250 uV) | 146 uV | 180 uV | 215 uV | 231 uV |

Estimates from `signoff sim signoff/hibiscus.toml preamp --corner CORNER` (the last column is the crossing
ff_1v08_hot of `benches/crossings.toml`), schematic, 2026-12-25. The ff_hot run needed the 0.2 ns step cap
of the decision deck's retry (see below). Common mode 0 V is the worse at every
corner, because the gain is lower there, and code 32 the worse by 1 to 2 %, since its white floor is higher
while the end codes carry the trim units' gate-line noise below their 0.9 to 1.0 MHz pole as flicker. The
least gain at the latch's edge over the six cases, row preamp_gain_decision, is 30.7, 25.0 and 19.9 at
ss_cold, tt and ff_hot. With the latch on its delayed clock the preamplifier has settled to within 4 % of
its gain at every corner, so the white part at the edge is its settled value, and what sets the row is the
preamplifier's white density, its flicker and the latch over the DC gain.

Before the first stage took 6 Ib (4.5u/0.4u pair at 4 Ib, second tail 8 Ib, the same delayed clock) the
row read 250.6 uV at ff_hot and 272.3 uV at ff_1v08_hot: S was 42.6 and 45.6 nV/rtHz there, and the gain
16.9 and 14.0. The pair's 1.46 times larger gm lowered S by about a sixth, and with the second stage's
larger sink share the gain rose by about a fifth, which took the latch's share from 78 to 65 uV at ff_hot
and from 108 to 90 uV at ff_1v08_hot. The flicker did not move, since the pair kept its area.

At the hot crossings of `benches/crossings.toml` (the preamp bench at each, schematic, 2026-12-25):

| crossing | noise at the latch's edge | least gain at the latch's edge | before the first stage took 6 Ib |
|---|---|---|---|
| ff, 1.08 V, 85 C | 231 uV | 16.5 | 272 uV |
| ff, wcs, 1.32 V, 85 C | 225 uV | 20.9 | |
| sf, 85 C | 218 uV | 18.1 | 256 uV |
| fs, 85 C | 211 uV | 20.7 | 248 uV |

At ff, wcs, 1.32 V, 85 C the worst case is code 0 at common mode 0 V, 225 uV against 216 and 201 uV at codes
32 and 63. Its g(t) follows code 63's to within 1 % until 99 ns and then drops within the last 0.5 ns before
the read, where the latch's kick reaches the preamplifier's outputs, so its integral of h^2 counts part of the
kick. The figure is high by about 7 % there (an artefact of the read point, not a wider band).

The decision deck stopped on 'timestep too small' at ff_hot in one run, and the bench's retry with a 0.2 ns step
cap did not apply to it (see doc/failures.md). The ff_hot figures come from a rerun with that cap. The cold
crossings, which stood at 183 to 198 uV with the placeholder clock, were not rerun. The gain at the
latch's edge is least at ff, 1.08 V, 85 C, and row preamp_gain_decision_duty holds it there at 45 % and 55 %
low phase (benches/decision.sp alone): 16.4 and 16.6 (`signoff sim signoff/hibiscus.toml decision
--corner ff_hot`, schematic, 2026-12-25).

The worst case is now ff, 1.08 V, 85 C at 231 uV, 8 % under the row. There the latch is 15 % of the noise
power, because its own noise is largest at the low supply and the gain least. The latch bench leaves out its
regenerative pairs, which added about 17 % to its sigma at tt (doc/sar_latch.md). With that much more at ff,
1.08 V, 85 C the figure would be about 237 uV. A wider latch input pair did not lower the latch's noise (see
doc/failures.md).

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

The table is of the circuit before the first stage took 6 Ib (4.5u/0.4u pair at 4 Ib). The present circuit
gives an S-curve sigma of 165 +- 18 uV against 157 uV from the equation, 0.44 standard deviations apart, and
174 uV with the flicker (the same run at tt, schematic, 2026-12-25).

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
