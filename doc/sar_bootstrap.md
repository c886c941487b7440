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
and the gates and junctions on g and ctop (about 13 fF), so it is about 9 times its load, and the simulated
boost g - vin is 0.88 to 0.93 vdd at the three corners. MP2B (0.15/4 um) sets how fast the gate rises as
tracking starts. The gate has to rise no faster than the top plate follows, or the switch sees more than vdd
from gate to top plate when the plate starts 0.75 V below the input. At l = 2 um the gate led the plate (stress
1.14 at ss_cold); at 6 um it had not settled 40 ns into track (1335 ohm at ss_cold).

In hold, g is pulled to vss through MNG1, MNG3 and MNG2. MNG1's gate is on ctop, so in track its source m
follows g at g - Vt, and the cascode MNG3 (gate vdd) splits the swing with MNG2. A cascode with its gate on vdd
alone would conduct only below vdd - Vt and leave more than vdd across it at ss_cold.

## Hold leakage

After the MSB move one top plate sits near 0 V for the rest of the conversion, about 0.7 us. Every off
device on that plate has Vgs near 0 and leaks into it, while the devices on the other plate are
reverse-biased and hold. The devices on a plate are the sampling switch and the preamp's cal switch
(0.6/0.13 um NMOS from vcm, gate low in conversion) and input gate. A plate's drift is not cancelled by
the other side, so we use no cross-coupled dummies: on the low plate a dummy only adds its own leakage.

The bench measures the leakage with the real preamp (cal = 0, trim code 0, vcm from sar_vcm on the 50 ohm
reference). A 0 V source between each switch and its plate, and one between each preamp input and its plate,
reads the current of each. The figure is the mean current into a plate at 0 V over the same 0.7 us of hold that
the droop row uses, with the switch's input at 0.775 V and at 0.025 V.

| corner | switch, 0.775 V | switch, 0.025 V | preamp | total (row, max 3 nA) | pin 0.1 V past its range |
|---|---|---|---|---|---|
| tt | 0.03 nA | 0.01 nA | 0.03 nA | 0.06 nA | 0.37 nA |
| ss_cold | 0.0002 nA | 0.0002 nA | 0.06 nA | 0.06 nA | 0.05 nA |
| ff_hot | 2.01 nA | 0.48 nA | 0.34 to 0.45 nA | 2.35 nA | 13.2 nA |

The last column is the hold leakage with the input pin moved 0.1 V past its range (to -0.1 V or 0.9 V) right
after sampling, as an MCU's multiplexer does when it moves to the next channel. At -0.1 V the switch's source is
its pin side, so Vgs is 0.1 V and the switch conducts weakly: at ff_hot the held plate falls by 1.3 LSB over the
conversion. The datasheet therefore states that the input pins stay within 0 to 0.8 V while a conversion holds,
with this figure (row bootstrap_leak_overrange, reported). A series switch with its middle node grounded in hold
would remove this case; it is not built.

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
cells. The figures are from the same runs as the leakage table, schematic. Three attempts to remove the
overshoot are recorded in `doc/failures.md`; the row stays open in `signoff/pending` with its best figure.
