# sar_dacdrv: bottom-plate drivers

Each side of the array has one sar_dacdrv (analog/sar_dacdrv.spice). Every bottom plate has an inverter
whose PMOS source and n-well sit on vref (0.8 V) and whose NMOS source sits on vss. The controller's
outputs come in at vdd level through a kit inverter, so a high gate (1.2 V) turns the PMOS fully off and a
low gate gives it Vsg = 0.8 V. The last unit has a PMOS to vref and an NMOS to vcm, driven by a kit NOR
pair with each gate fed back to the other side, so one switch is off before the other turns on.

| port | direction | function |
|---|---|---|
| in7 .. in0 | in | 1 (vdd): bottom plate of weight 128 .. 1 at vss, 0: at vref |
| inu | in | 1: last unit at vcm, 0: at vref |
| bot7 .. bot0, botu | out | bottom plates of the array |
| vref, vcm | in | 0.8 V reference (through 50 ohm), 0.4 V from sar_vcm |
| vdd, vss | supply | 1.2 V, ground |

In a conversion every bottom plate starts at vref. After each decision the bit of the higher side falls
to ground and stays there, while every other bit of that side must stay at vref.

## Sizes

The bottom plate of bit k sees Ck in series with the rest of the array, Ck (1 - Ck/Ctot), which is 1.2 pF
for bit 7 and 0.9 pF for bit 6. A 0.4 V top-plate step settles to 0.1 LSB (0.156 mV) after 7.9 time
constants, so a time constant of 3 ns would meet the 25 ns budget. The NMOS are sized for that with
room to spare: 3, 2, 1 and 0.5 um for bits 7 to 4, 0.3 um for bit 3 and 0.15 um below.

The PMOS are sized for a different job. While another bit falls, charge flows through the array into
every bottom plate held at vref, in proportion to its capacitance, and the holding PMOS must deliver it
without letting its plate sag. Bits 6 to 3 have 0.19 um of PMOS a unit (12, 6, 3 and 1.5 um), bit 7 has
18 um and bit 2 has 0.6 um. Bits 1, 0 and the last unit keep minimum devices, which already give more
than 0.19 um a unit.

The falling edge of bits 7 to 4 is slowed on purpose. Their second pre-driver stage is our own inverter
with a starved pull-up (PMOS 0.15/1 um) and a normal pull-down, so the driver gate rises slowly and the
NMOS turns on gradually. The gate load scales with the bit, so the same pull-up gives each bit a fall
time in proportion to its weight and the top plate falls at about the same rate for each of them. Bit 7
falls from 90 % to 10 % of vref in 3.8 ns at tt, 4.9 ns at ss_cold and 3.2 ns at ff_hot. The rising edge,
when tracking starts, is not slowed.

## Top-plate undershoot

A move that takes a top plate to about 0 V used to send it well below ground. The cause was shown with a
short whole-ADC deck (two conversions of the dc bench, bottom plates and vref saved, tt). When bit 5
of the p side fell (top plate 0.131 V to 0.033 V), its 1 um NMOS pulled the plate down in about 1 ns,
while the 6 um and 4 um PMOS that held bits 7 and 6 let their plates sag to 0.649 and 0.640 V. The charge
was shared through the array until they recovered about 2 ns later, and the top plate reached -0.049 V.
vref itself dipped only 15 mV through its 50 ohm. The worst move is the MSB move of an input near
midscale, which takes a top plate from 0.4 V to about 0 V. The holders only have Vsg = 0.8 V, and with
an edge at full speed they saturate: even three times wider, bit 6's PMOS let its plate sag to 0.41 V
in that move at ss_cold, so wider holders alone leave little margin.

The dacdrv bench now converts -0.75 V and then +0.8 mV (code 512) with both sides' drivers on the extracted
array, vref through 50 ohm and vcm from sar_vcm, and prints the least top-plate voltage over the moves
(top_min_v, row dacdrv_top_undershoot, at least -0.1 V). The table gives each step of the fix, from
`signoff sim signoff/hibiscus.toml dacdrv --corner ...`, schematic drivers on the extracted array,
2026-12-25.

| drivers | tt | ss_cold | ff_hot |
|---|---|---|---|
| former sizes | -0.240 V | -0.266 V | -0.190 V |
| falling edge slowed, former PMOS | -0.124 V | -0.177 V | not run |
| PMOS three times wider, edge at full speed | -0.056 V | -0.082 V | -0.028 V |
| both (analog/sar_dacdrv.spice) | -0.003 V | -0.001 V | -0.005 V |

With both changes the holders sag by at most 0.12 V in that move (bit 6 at ss_cold), vref dips by at most 22 mV,
and what is left of the undershoot comes from that dip on the other side's plate.

In the whole ADC (`signoff sim signoff/hibiscus.toml dc --corner tt`, drivers schematic, array extracted,
2026-12-25) the least top-plate voltage while converting is now -0.034 V, against -0.237 V before. The
codes are 26, 164, 303, 442, 581, 720, 859 and 997. Codes 2 to 7 are as before, and the two-conversion
deck with the former drivers also gave 26 for -0.75 V. The change of the last code (998 before) was not
traced to a cause.

## Results

From `signoff sim signoff/hibiscus.toml dacdrv --corner ...`, 2026-12-25, schematic drivers (the
undershoot on the extracted array). Settling is the worst over the 18 single-input edges on a lumped
array; power is two conversions of complementary codes, both sides, vdd and reference.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| settle_ns | 9.40 ns | 11.50 ns | 8.28 ns | 25 ns |
| power_uw | 2.03 uW | 2.15 uW | 2.10 uW | 15 uW at tt |
| top_min_v | -0.003 V | -0.001 V | -0.005 V | at least -0.1 V |

The wider PMOS and the slowed edge cost settling time: with the former sizes it was 8.98, 14.31 and
5.74 ns. The power grew by 0.04 uW at tt, from the larger gates and the short overlap of the two
devices while the slow gate passes mid-rail.

## Design failures

**Top plate below ground in every whole-ADC run.** Cause: the NMOS of a falling bit pulled its bottom
plate down faster than the vref PMOS could hold the other bits, so the top plate fell below its final
value by most of the step (-0.237 V in the dc bench at tt). The dacdrv bench did not see it, because it
had one side on a lumped array and switched one bit at a time from a top plate at 0.4 V. Fix: the
holding PMOS three times wider and the falling edge of bits 7 to 4 slowed by a starved pre-driver; the
bench now runs a midscale conversion on the extracted array with both sides.
