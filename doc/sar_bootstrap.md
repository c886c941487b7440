# sar_bootstrap: sampling switch

Each side of the converter samples its input onto the top plate of the array through one bootstrapped
NMOS switch (analog/sar_bootstrap.spice). In hold the bootstrap capacitor cb is charged to vdd; in track
it is placed between the input and the gate of the switch, so the gate sits about 0.9 vdd above the input
and the on-resistance barely moves with the input. There are no dummy switches.

| port | direction | function |
|---|---|---|
| vin | in | analog input, 0 to 0.8 V |
| vout | out | top plate of the array |
| smp | in | 1 (vdd): track, 0: hold |
| vdd, vss | supply | 1.2 V, ground |

## Sizes

The switch is 1.8/0.13 um. Its width is set by the on-resistance row alone, because everything it
adds beyond that is hold leakage (next section). At ss_cold the largest on-resistance is 855 ohm at
vin = 0.8 V, where the body effect is largest, so the tracking time constant with 4.8 pF is about 4.1 ns
against the 6 ns allowed, and the top plate settles to 0.1 LSB in 48 ns of the 178 ns track phase.
A width of 1.6 um gave 917 to 979 ohm, too close to the limit once mismatch and wiring are added.

The minimum length is also the least leakage in this kit. At ff_hot, with Vgs = 0 and 0.775 V across
it, a 1 um wide lv NMOS leaks 1.3 nA at l = 0.13 um, 3.1 nA at 0.18 um and 10 nA at 0.5 um
(operating points of the kit models, 85 C). The longer devices have the lower threshold.

The bootstrap capacitor is 150 fF (cap_cmim 10 x 10 um). Its load is the gate of the switch (about 5 fF)
and the gates and junctions on g and ctop (about 13 fF), so it is about 9 times its load. MP2B
(0.15/4 um) sets how fast the gate rises as tracking starts. The gate has to rise no faster than the top
plate follows, or the switch sees more than vdd from gate to top plate when the plate starts 0.75 V below
the input. With the narrower switch the plate follows more slowly than before, so MP2B went from
l = 2 um to 4 um. At 6 um the gate had not settled 40 ns into track (1335 ohm at ss_cold).

## Hold leakage

After the MSB move one top plate sits near 0 V for the rest of the conversion, about 0.7 us. Every off
device on that plate has Vgs near 0 and leaks into it, while the devices on the other plate are
reverse-biased and hold. The devices on a plate are the sampling switch and the preamp's cal switch
(0.3/0.5 um NMOS from vcm, gate low in conversion). A plate's drift is not cancelled by the other side.

Cross-coupled dummies (an off switch from the other side's input onto each plate) were removed. They
make the leakage common mode only when both plates sit at the same voltage. On the low plate a dummy
only adds its own leakage. Near midscale the dummy sees about 0.4 V, as the switch does, so it doubles
the switch's share. At full scale the low plate is the one that sampled the low input, so its switch sees
almost nothing while its dummy sees the full 0.75 V. Without dummies, the droop row (both plates at 0 V,
inputs 0.775 and 0.025 V) still reads 0.09 LSB at ff_hot, against 0.3.

The bench measures the leakage with the real preamp (sar_preamp with cal = 0, trim code 0, vcm from
sar_vcm fed from vref through 50 ohm). A 0 V source between each switch and its plate, and one between
each preamp input and its plate, reads the current of each. The figure is the mean current into a plate
at 0 V over the same 0.7 us of hold that the droop row uses, with the switch's input at 0.775 V and at
0.025 V. The drift of that plate over the window is printed beside it.

| corner | switch, 0.775 V | switch, 0.025 V | preamp | total (row, max 3 nA) | drift |
|---|---|---|---|---|---|
| tt | 0.03 nA | 0.01 nA | 0.02 nA or less | 0.04 nA | 0.004 LSB |
| ss_cold | 0.0002 nA | 0.0002 nA | 0.06 nA or less | 0.06 nA | 0.004 LSB |
| ff_hot | 2.00 nA | 0.47 nA | 2.56 to 3.50 nA | 4.56 nA | 0.48 LSB |

The row is missed at ff_hot, and the preamp's cal switch is the larger share. It leaks 3.5 nA with vcm
(0.4 V) across it, more than the whole budget. A cal switch of 0.3/0.13 um leaks 0.27 nA there (the
same operating points as above) and has a lower on-resistance. With it, the low plate would take about
2.3 nA at 0.775 V on the switch, within the 3 nA. That change belongs to sar_preamp.

Figures: `signoff sim signoff/hibiscus.toml bootstrap --corner CORNER` at tt, ss_cold and ff_hot,
2026-12-25, schematic. A run takes 15 to 19 s.

## Device stress

Every pair of terminals of every device, kit cells at their pins, must stay within vdd (bootstrap_stress).
The row is still missed by a few per cent at every corner.

| corner | stress / vdd | worst pair |
|---|---|---|
| tt | 1.023 | g against x as tracking starts |
| ss_cold | 1.036 | g against x as tracking starts |
| ff_hot | 1.021 | g against x as tracking starts |

As tracking starts, s1's fall pulls g, m and m2 about 30 mV below vss while they are still held low, and
s2's rise lifts x about 12 mV above vdd through the gate of MPX. MNX (gate g, drain x) then sees
about 1.04 vdd at ss_cold. The next candidates are the gate discharge and the drive of x, not the kit
cells. The figures are from the same runs as the leakage table, schematic.

## Failure notes

**Leakage into the low plate at ff_hot (9 nA).** A whole-ADC run put the low plate's drift at about
1.9 mV/us at ff_hot. Cause: the 3 um switch, a cross-coupled dummy of the same size and the preamp's
cal switch all leaked into the plate at 0 V, and the dummy only added to it. Fix: the dummies removed,
the switch narrowed to 1.8 um. The row now reads 4.56 nA at ff_hot, and the rest is the cal switch in
sar_preamp (see above).

**Gate ahead of the top plate after narrowing the switch.** With 1.6 um and MP2B at l = 2 um, the gate
rose faster than the top plate followed a 0.75 V step, and stress rose from 1.104 to 1.140 at ss_cold.
Fix: MP2B at l = 4 um.

**Stress, attempt 1: damping caps on the kit outputs.** Runs at ss_cold only, 1.6 um switch. The kit
delay cell's output s1d rose 0.10 vdd above vdd when s2 rose, through the NAND's other input, and s2
rose 0.07 vdd above vdd at the start of hold. Tried: cap_cmim of 3 x 3 um from s1d and from s2 to vss,
and MP2B at l = 4 um. Result: 1.037 at ss_cold, from 1.140. The kit outputs now stay within 0.03 vdd of
the rails, and the worst pairs moved to the gate discharge.

**Stress, attempt 2: more damping on s1 and s1d.** Tried: 4 x 4 um on s1d, 2 x 2 um on s1, 3 x 3 um on s2,
with the 1.8 um switch. Result: 1.023 at tt, 1.036 at ss_cold and 1.021 at ff_hot (the runs above). This
is the circuit as it stands. s1d overshoots by only 2.5 % now. What remains is g below vss against x
above vdd as tracking starts.

**Stress, attempt 3: slower track edge.** Tried, at ss_cold: the input inverter's NMOS at 0.15/0.5 um
and 0.15/1 um, so that s1 falls slowly, with 3 x 3 um on x. The undershoot of g grew, giving 1.037 and
1.042. A 2 x 2 um cap on m2 instead gave 1.030. None of them removes the undershoot of g. Neither was kept.
The row stays unmet with its best figure, 1.036 at ss_cold.
