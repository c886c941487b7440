# sar_eqpulse: equaliser pulse

After the MSB move the preamplifier's outputs swing to about 0.6 V, and without help they are still
a few mV short of settled at the next rising edge. The preamplifier therefore has a switch across each
differential pair of nodes (inside sar_preamp), and sar_eqpulse closes them from the comparator clock's
falling edge until the DAC has settled. The block lives inside sar_comparator and takes only its clock,
so the pulse needs nothing from the controller.

| port | direction | function |
|---|---|---|
| clk | in | comparator clock (evaluate while high), through a kit inverter |
| eq | out | 1 (vdd): equalise; rises within 0.25 ns of the falling edge of clk |
| vdd, vss | supply | 1.2 V, ground |

## Circuit

The clock enters through two kit inverters (ckb, ckq). While clk is high, an NMOS holds the ramp node
rg at vss. At the falling edge ckq falls, the NMOS turns off and a starved PMOS charges a 77 fF MIM
capacitor. A kit inverter detects rg at mid-rail, and a kit and2 gives eq = ckb and not(rg high). The
pulse starts two gates after the edge, close to the start of the latch's reset, and ends when rg crosses
the inverter's threshold. It also ends at once if clk rises first.

| device | size | reason |
|---|---|---|
| XS, ramp pull-up | PMOS 0.15u/2u | the starved pull-up of the bit-7 pre-driver in sar_dacdrv (0.15u/1u) at twice the length, so the ramp follows the driver's current over the corners |
| XT, ramp reset | NMOS 1u/0.13u | the pre-driver's pull-down; empties rg within the evaluation phase |
| XCr | cap_cmim 7u x 7u (about 77 fF) | sets the pulse length (below) |
| XId, XAe | sg13g2_inv_1, sg13g2_and2_1 | detection at mid-rail and the gate |

The DAC's bit-7 move takes as long as it does mostly because its driver's gate rises through a starved
PMOS, on purpose, so that the holders on vref keep up (doc/sar_dacdrv.md). The time to settle then
scales with that PMOS's current, and a ramp made by the same kind of device scales with it too. The
replica does not need vref. A first version loaded rg with a copy of the driver's gate (PMOS on vref and
NMOS dummies) and took vref as a port, but the MIM load tracked about as well and cost fewer devices
in every transient (see the failure notes).

## Pulse length

The pulse has to cover two things: the top plate's step, so that the preamplifier is not driven into
clipping again after the release, and the tail of that step, which the preamplifier integrates. The
second one sets the length. What is left of the top plate's step at the release, with an area A (mV ns),
reaches the preamplifier's output at the next edge, T later, as about A (T / tau^2) exp(-T / tau),
input-referred, for two poles of tau each. The preamplifier as changed for noise (first-stage sinks
and output caps, called the noise change below) has its poles near 7 ns at tt. With it and the
comparator bench's source (500 ohm into 4.7 pF, 2.35 ns), a release when the top plate is 8 mV away
leaves about 0.26 mV, more than the 0.156 mV the check allows. The pulse therefore ends at about 2.3
times the drivers' time to 3 mV, which the crossing at ss, 1.32 V, -40 C set (below). At tt the bench's RC step is then within 1.3 mV. The drivers of
sar_dacdrv settle faster than that RC (their last part has a time constant near 0.5 ns), so the bench
is the conservative case. We kept its RC, which lies between today's drivers and a driver that only
meets its 25 ns budget (a time constant near 3.2 ns).

From `signoff sim signoff/hibiscus.toml eqpulse --corner CORNER`, schematic, 2026-12-25 (with
sar_eqpulse added to the library's cells). The reference is one sar_dacdrv on a lumped array, with in7
from the clock through a kit inverter.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| eq rises after the falling edge | 0.23 ns | 0.15 ns | 0.10 ns |
| eq falls after the falling edge | 23.9 ns | 18.4 ns | 15.0 ns |
| bit-7 move within 10 mV | 9.5 ns | 7.4 ns | 6.2 ns |
| bit-7 move within 3 mV | 10.2 ns | 8.0 ns | 6.7 ns |
| bit-7 move within 0.1 LSB | 11.6 ns | 9.5 ns | 8.4 ns |
| eq falls after the 3 mV point | 13.7 ns | 10.5 ns | 8.3 ns |
| time from eq falling to the next rising edge | 11.9 ns | 17.3 ns | 20.8 ns |
| power at 14 MHz | 1.81 uW | 3.73 uW | 9.42 uW |

The pulse tracks the drivers in proportion: its end is 2.35, 2.31 and 2.24 times the 3 mV point
(`signoff sim signoff/hibiscus.toml eqpulse --corner tt,ss_cold,ff_hot`, schematic, 2026-12-25, with the
77 fF MIM; the bit-7 figures above it are unchanged). At
ff_hot most of the power is the detecting inverter's short-circuit current while the slow ramp passes
mid-rail.

![top plate after the bit-7 move and the end of eq at three corners](sar_eqpulse.png)

The plot is from the same runs (the waveforms that the bench writes to eqpulse.txt in its run folder).
The floor near 0.01 mV is the plate's own drift over the period.

The release time was chosen from runs with an ideal eq pulse of set length (a copy of the comparator
bench's deck with eq from a 0.2 ns-edge pulse source, the preamplifier of the noise change, `ngspice -b`,
schematic, 2026-12-25). The figure is the memory bias defined below, the larger of the two signs.

| eq falls after the edge | ss_cold | tt | ff_hot |
|---|---|---|---|
| 8.3 ns | | | 0.23 mV |
| 10 ns | | 0.26 mV (10.2 ns) | 0.13 mV |
| 12 ns | | 0.15 mV | 0.061 mV |
| 13.2 ns | 0.23 mV | | |
| 14 ns | 0.20 mV | 0.076 mV | |
| 16 ns | 0.126 mV | 0.040 mV | |
| 18 ns | 0.084 mV | | |

The gain at the decision instant falls slowly with a later release, from 24.9 to 22.4 at ss_cold
between 13 and 18 ns, so the length has room on that side. A pulse ending near 1.75 times the 3 mV
point (a 5.9u square MIM) met the check by 0.08 mV at every corner, but five mismatch samples at ss_cold
took the bias to 0.114 mV, and the MIM was grown to 6.2u. At the crossing of ss with 1.32 V at -40 C the
6.2u pulse (ending 12.4 ns after the edge, 1.87 times the 3 mV point) left a bias of 0.26 mV and the
adverse decision came out wrong: the higher supply shortens both the drivers' move and the ramp, but not
the preamplifier's recovery, which is slowest cold. With a 7u square (77 fF) the check is right at every
crossing and the bias there is 0.105 mV, and the gain at the edge at ss_cold is 16.1 (20.5 before),
still twice the 8 needed (`signoff sim benches/crossings.toml comparator eqpulse`, schematic,
2026-12-25). That crossing is kept as the row comparator_memory_high_supply.

## Memory check

The comparator bench repeats its DAC-step case with 0.1 LSB (0.156 mV) past the trip, on the side that
the last decision does not favour: +0.4 V at common mode 0.4 V (decision 1), then the trip at
common mode 0.2 V less 0.156 mV (decision 0 is right); then -0.4 V (decision 0) and the trip plus
0.156 mV (decision 1). The step comes through the bench's 500 ohm, 2.35 ns source, as the other DAC
steps do.

| figure | meaning |
|---|---|
| memory_correct | 1 when all four decisions are right |
| memory_bias_mv | the error toward the last decision, input-referred, the larger of the two cases |
| gain_edge | gain at the decision instant: the preamplifier's output 0.3 ns before the edge at trip +0.4 mV less that at trip -0.4 mV (common mode 0.2 V, after +-10 mV), over 0.8 mV |

memory_bias_mv takes the preamplifier's output 0.3 ns before the edge after each step, and compares it
with the output that trip +-0.4 mV gives without a large step before it. A decision is wrong when the
bias exceeds 0.156 mV, apart from noise and the latch.

With the equaliser off (eq tied to vss, as before this block, and the preamplifier before the noise
change), the check fails at ss_cold, as finding X2 of the design review said:

| equaliser | preamplifier | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| off | before the noise change | wrong, 0.308 mV | right, 0.146 mV | |
| on, ending at 1.24 to 1.30 times the 3 mV point | before the noise change | right, 0.044 mV | right, 0.030 mV | right, 0.015 mV |
| on, ending at 1.24 to 1.30 times the 3 mV point | noise change | | wrong, 0.265 mV | |
| on, ending at 1.67 to 1.76 times the 3 mV point | noise change | right, 0.075 mV | right, 0.077 mV | right, 0.079 mV |
| on, as built | noise change | right, 0.055 mV | right, 0.049 mV | right, 0.054 mV |
| off | noise change | wrong; the DAC-step and decision-time rows fail as well | | |

gain_edge as built is 20.5, 19.6 and 17.0 (ss_cold, tt, ff_hot). The runs are `signoff sim
signoff/hibiscus.toml comparator --corner CORNER`, schematic, 2026-12-25, with sar_eqpulse added to the
library's cells. The rows before the noise change used sar_preamp with the same two equaliser switches
added (NMOS 1u/0.13u across d1p, d1n and across outp, outn), which is what the noise change then built.
With the preamplifier of the noise change the comparator depends on the equaliser: without it the
0.4 V step leaves the output on the wrong side at the next edge.

In the whole ADC (`signoff sim signoff/hibiscus.toml dc --corner tt`, schematic blocks on the
extracted array, 2026-12-25, with the preamplifier of the noise change) the eight DC inputs convert to
codes 25, 164, 303, 442, 581, 720, 859 and 998, the analog power is 71.2 uW, and the deck took 7.5 min
of CPU.

## Mismatch

Five mismatch samples of the comparator bench at each corner, `signoff sim signoff/hibiscus.toml
comparator --corner CORNER --samples 5`, schematic, 2026-12-25. Every decision of the memory check was
right.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| memory_bias_mv, nominal | 0.055 | 0.049 | 0.054 |
| memory_bias_mv, samples 1 to 5 | 0.033 to 0.095 | 0.048 to 0.072 | 0.050 to 0.085 |
| gain_edge, samples | 20.5 to 21.2 | 19.7 to 19.9 | 17.0 to 17.2 |
| untrimmed offset at 0.4 V, samples | -0.77 to 3.1 mV | -0.87 to 3.3 mV | -0.97 to 4.1 mV |

The bias has two parts. Half the sum of the two cases is an offset that differs between the decisions
just after the common mode fell from 0.4 V to 0.2 V and the reference decisions at a steady 0.2 V. It
is at most 0.031 mV, on the samples with 3 to 4 mV of offset. Half the difference is the memory
proper. At ss_cold it spreads from 0.027 to 0.081 mV over the samples against 0.046 mV nominal, so
mismatch changes the recovery itself as well. We did not separate the devices behind it.

## Run time

The equaliser makes every clocked transient with the comparator slower, because the release is a new
event in each period with fast edges in the preamplifier. In a pattern run of the comparator bench the
pulse generator added about a quarter of the time points and 17 % of the time, and the switching
another 7 %. Measured in pairs, one run after the other on the same machine (`signoff sim ...
--corner tt`, schematic, 2026-12-25; the machine's load moved the figures by up to a fifth between
pairs):

| run | CPU |
|---|---|
| comparator bench before this block | 31.0 s, 37.0 s |
| the same, with the preamplifier of the noise change (eq tied low, DAC-step rows then fail) | 36.3 s |
| comparator bench as built (equaliser, memory case, shorter later searches) | 56.4 s, 54.2 s |
| startup bench at tt, nominal, before this block | 1.70 min |
| startup bench at tt, nominal, as built | 2.34 min |

The memory case adds four periods. The three later offset searches were cut from 11 to 9 periods
(0.5 mV first move, range +-1 mV, the same 2 uV last move) to win part of it back. The eqpulse bench
takes 4 s.

The latch_power figure of the comparator bench is the supply current of the whole comparator in the
decision periods less its current at the end of a reset phase, so it now holds the pulse generator too
(3.2 uW at tt).

## Design failures

The design failures met while building this block are in `doc/failures.md`, with their causes and fixes.
