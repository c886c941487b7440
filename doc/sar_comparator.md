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
spreads by about 3.5 % from part to part (summed from the kit's dVt figures, not simulated). At ff_hot that leaves 17 % (about 5 sigma) under
the 0.8 mV limit of the step's window.

The step holds over temperature, but the offset it cancels does not quite. The input pair's current-factor
mismatch (2 nm of length on 0.4 um, 0.5 % a device, and the mobility term) gives an offset proportional to
Id/gm, about 1.5 times larger at 85 C than at -40 C, while its Vt term stays. At ss_cold the found code moves
between -40 and 85 C by a sigma of 0.89 codes over 20 seeds, and two seeds of the CI runs of commits 7768b6e and f5b7cf4
read 1.54 and -1.23 mV at the other temperature. With the pair's mismatch turned off in a copy of the netlist
the sigma falls to 0.51 codes and every seed stays within +-0.7 mV (bench trim_temp at ss_cold, 20 seeds,
schematic, 2026-12-25). Row trim_temperature stands open in `signoff/pending`.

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

## Noise

The noise row adds two estimates in power. The preamplifier is a continuous-time amplifier, so its
noise is estimated by .noise: the preamp deck integrates the differential output noise from 1 kHz
to 10 GHz, with the latch in reset as the load, and divides it by the DC gain at the trip, at
trim codes 0, 32 and 63, each at its own trip. The latch's decision noise comes from the S-curve
of a clocked transient with seeded noise on its input pair (`benches/latch_noise.sp`,
`doc/sar_latch.md`) at the preamplifier's output level, and is divided by the preamplifier's gain
at the decision instant. The command bench preamp (`python3 -m model.bench preamp`) runs both
and prints the worst code's sum as noise_uv_est.

| estimate (preamp command bench, schematic, 2026-12-25) | ss_cold | tt | ff_hot |
|---|---|---|---|
| preamp alone, worst of codes 0, 32, 63 | 152 uV | 192 uV | 223 uV |
| latch at its own input (S-curve, 120 decisions) | 478 uV | 701 uV | 575 uV |
| gain at the decision instant | 24.3 | 20.4 | 16.4 |
| sum (row noise, at most 250 uV) | 153 uV | 195 uV | 226 uV |

The previous circuit gave 222 / 280 / 328 uV for the preamplifier alone. Raising A1 from 1.9 to
3.4 took the figure at tt from 280 to 215 uV, and the output capacitors from 215 to 192 uV. About
40 % of the noise power at tt lies below 10 MHz, and the band from 1 kHz to 100 kHz alone gives
54 uV, nearly all of it the input pair's flicker noise, which only a larger pair would lower. The
first-stage sinks make about as much noise as the pair's own channel, since their gm is 0.85 of
the pair's, which is why A1 bought less than its square. At ff, 1.08 V, 85 C the preamplifier
alone is 236 uV, a crossing outside the row's corners.

## Figures

The rows of the preamp and comparator benches at each corner, and the start-up rows over their 20
seeds (trimmed offset, its change with common mode, the found code's spread), are in
`doc/results.md`, from the last CI run; the datasheet gathers them by corner.

## Design failures

The design failures met while building this block are in `doc/failures.md`, with their causes and fixes.
