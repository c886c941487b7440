# sar_capdac: the drawn unit array

The DAC array holds 512 units of the kit's cmim PCell, 3.5 x 3.5 um each (about 19 fF), one instance per unit.
Each side is a 16 x 16 block of active units (128, 64, 32, 16, 8, 4, 2, 1 and the last unit) inside a ring of
68 dummies, so a side is 18 x 18 units at a 5.2 um pitch. The n side is the mirror image of the p side, and the
two sides sit 1 um apart. `make layout` runs layout/sar_capdac.py and writes build/layout/sar_capdac.gds; the
netlist analog/sar_capdac.spice is typed out by analog/sar_capdac.py and lists the same units and dummies.

![layout](sar_capdac.png)

The picture is made by `klayout -zz -r layout/plot_capdac.py` after `make layout`.

## Ports

| port | layer | where |
|---|---|---|
| topp, topn | TopMetal2 | top end of each side's spine |
| bp7 .. bp0, bpu | Metal3 | left ends of the p side's bit buses |
| bn7 .. bn0, bnu | Metal3 | right ends of the n side's bit buses |
| vss | Metal5 | bridge between the two dummy rings (bottom row) |

## Centroid map

Every bit from 2 up fills groups of four cells mirrored in both axes about the side's centre, so its centroid
is the centre. Bit 7 takes a checkerboard. Bits 1, 0 and the last unit share the four centre cells, with bit 1
on a diagonal pair. The p side, row 15 at the top:

```
6 7 5 7 6 7 4 7 7 4 7 6 7 5 7 6
7 6 7 6 7 5 7 6 6 7 5 7 6 7 6 7
5 7 6 7 6 7 6 7 7 6 7 6 7 6 7 5
7 3 7 5 7 6 7 6 6 7 6 7 5 7 3 7
6 7 6 7 3 7 4 7 7 4 7 3 7 6 7 6
7 5 7 2 7 5 7 6 6 7 5 7 2 7 5 7
4 7 6 7 5 7 6 7 7 6 7 5 7 6 7 4
7 6 7 5 7 4 7 u 1 7 4 7 5 7 6 7
7 6 7 5 7 4 7 1 0 7 4 7 5 7 6 7
4 7 6 7 5 7 6 7 7 6 7 5 7 6 7 4
7 5 7 2 7 5 7 6 6 7 5 7 2 7 5 7
6 7 6 7 3 7 4 7 7 4 7 3 7 6 7 6
7 3 7 5 7 6 7 6 6 7 6 7 5 7 3 7
5 7 6 7 6 7 6 7 7 6 7 6 7 6 7 5
7 6 7 5 7 4 7 6 6 7 5 7 6 7 6 7
6 7 5 7 6 7 4 7 7 4 7 6 7 5 7 6
```

A unit on the edge of the active block gets less fringe capacitance to the top plate than one inside, because
its neighbour is a dummy. Each edge row and column therefore holds bits 7, 6, 5 and 4 in the proportions 8, 4,
2 and 2 of 16, close to the bits' own 8, 4, 2 and 1, and the bits keep their ratios.

## Routing

- Top plates: a TopMetal1 strip runs along each active row over the units' top plates and over the end units'
  outer Metal5 edge. A TopMetal2 spine up the middle of each side joins the 16 strips through one TopVia2 each
  and leaves above the dummy ring as topp or topn.
- Bottom plates: each active column has nine Metal4 tracks under the Metal5 plates, one slot per bit in the
  order 7 .. 0, u. A unit drops two Via4 onto its bit's track, and each track runs down under the bottom dummy
  row to its bit's Metal3 bus (0.6 um wide, 1.2 um pitch). A track is drawn only where its bit has units in
  that column, and stops above the highest one.
- Dummies: their Metal5 plates are joined into a ring, and their top plates into a TopMetal1 ring tied down to
  it by a TopVia1 in each gap of the bottom and top rows. Both plates sit on vss, so LVS drops them as shorted
  devices. The two rings are joined in Metal5 at the bottom and top rows.

The top plates are shielded from the Metal4 tracks by the Metal5 plates. The TopMetal1 strips stay 1.69 um (at their ends) and 2.68 um
(row to row) from the dummy ring's TopMetal1, against the 1.64 um rule, and the Metal5 plates are 0.5 um apart.

## Extracted figures

From `signoff run signoff/capdac.toml` (2026-12-25), extracted layout (Magic, capacitance only), bench
benches/capdac_weights.sp. The bench steps one bit's bottom plates at a time from 0 to vref with the top plate
floating, and scales each step to 256 units a side.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| worst weight error, units (bit 6) | 0.018 | 0.017 | 0.020 | 0.05 |
| top-plate parasitic of the array, % of Ctot | 0.67 | 0.62 | 0.74 | 1 |

Bit weights at tt, p side (the n side agrees within 0.001 unit):

| bit | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 | u |
|---|---|---|---|---|---|---|---|---|---|
| units | 127.997 | 63.982 | 31.991 | 15.998 | 8.011 | 4.006 | 2.004 | 1.005 | 1.006 |

The worst error (0.018 unit on bit 6) is below one sigma of its random mismatch (0.29 % x 8 = 0.023 unit).
The same run gives DRC clean, LVS matched (648 devices, 21 ports), 2,750 fF of extracted wiring (most of it
between bottom-plate nets), 20,347 um2 and zero violations of our own LU.b and wide-metal checks
(layout/rule_check.py). The array has no N+, so LU.b holds trivially here.

The whole ADC's cp bench (`signoff sim signoff/hibiscus.toml cp --corner tt`, 2026-12-25) gives Cp over Ctot on
the assembled top-plate node:

| array simulated | cp_ratio_p | cp_ratio_n |
|---|---|---|
| schematic, estimated wire loads | 1.435 % | 1.440 % |
| extracted layout | 1.271 % | 1.276 % |

The estimate (40 fF of top-plate wiring) was pessimistic. The extracted array adds about 30 fF from each top
plate to vss and the substrate.

## Design failure: bit 6 light by 0.095 unit

Cause: the first map took its quadrant order from an 8 x 8 Bayer matrix, which puts bits 7 and 6 alternately
on every edge of the active block. Bit 6 then had 30 of the 60 edge units against 15 in its own proportion,
and the edge units' lost fringe made it 0.095 unit light at tt (extracted), four sigma of its mismatch.
Fix: the TopMetal1 strips were extended over the end units' outer Metal5 edge (bit 6 error 0.059 unit), and the
map was rebuilt with bit 7 on a checkerboard and the other bits spread so that every edge holds them in
proportion (0.018 unit).
