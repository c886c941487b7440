#!/usr/bin/env python3
"""Draws the sar_capdac unit array (both sides) from the kit's cmim PCell; usage: sar_capdac.py OUT.gds"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "analog"))
from sar_capdac import ACTIVE, GRID, UNIT_UM  # noqa: E402  the netlist's unit and grid

PITCH = 5.2            # unit pitch; Metal5 plates 4.7 um, so 0.5 um apart
SIDE_GAP = 1.0         # extra space between the p and n arrays
TRACK_WIDTH = 0.3      # Metal4 bottom-plate tracks, nine under each column
TRACK_PITCH = 0.52
BUS_WIDTH = 0.6        # Metal3 bit buses below the array
BUS_PITCH = 1.2
STRIP = (0.49, 3.01)   # TopMetal1 row strips over the PCell's top plate
STRIP_END = 0.5        # the strips cover the end units' outer Metal5 edge, 1.69 um from the dummies' TopMetal1
BITS = ["7", "6", "5", "4", "3", "2", "1", "0", "u"]

LAYERS = {
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_LAYERS = {"Metal3": 30, "Metal5": 67, "TopMetal2": 134}


# One quadrant of a side's 16 x 16 map, outer corner first, the centre cell last; the other three quadrants
# are its mirror images, so every bit from 2 up has its centroid at the array centre. Bit 7 takes a
# checkerboard. The rest was spread by a search that also gives each edge row and column 4, 2, 1 and 1
# units of bits 7, 6, 5 and 4: the units on an edge lose some fringe to the top plate, so an edge in the
# bits' own proportions keeps their ratios. The centre group (c) holds bits 1, 0 and the last unit.
QUADRANT = [
    "67576747",
    "76767576",
    "57676767",
    "73757676",
    "67673747",
    "75727576",
    "47675767",
    "7675747c",
]


def centroid_map():
    """Bit name for each active (row, col) of one 16 x 16 side."""
    grid = {}
    for row in range(ACTIVE):
        for col in range(ACTIVE):
            i = row if row < 8 else 15 - row
            j = col if col < 8 else 15 - col
            grid[row, col] = QUADRANT[i][j]
    grid[7, 7] = grid[8, 8] = "1"
    grid[7, 8] = "0"
    grid[8, 7] = "u"
    return grid


def unit_cell(layout):
    base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path += [base, os.path.join(base, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    pcell = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT_UM}u", "l": f"{UNIT_UM}u"})
    unit = layout.create_cell("capdac_unit")
    unit.copy_tree(pcell)
    pcell.delete()
    return unit


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, name, x1, y1, x2, y2):
        number = PIN_LAYERS[layer]
        pin = self.layout.layer(number, 2)
        text = self.layout.layer(number, 25)
        self.top.shapes(pin).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(text).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def draw_side(drawing, unit, x0, prefix, grid, label_left):
    """One side: 18 x 18 units from x0, bit buses labelled on the left or right end."""
    def at(row, col):
        return x0 + col * PITCH, row * PITCH

    # units and dummies
    for row in range(GRID):
        for col in range(GRID):
            x, y = at(row, col)
            drawing.top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, y))))

    # dummy ring: Metal5 plates joined, TopMetal1 plates joined and tied down to Metal5 (vss)
    ring = [(0, c) for c in range(GRID)] + [(GRID - 1, c) for c in range(GRID)]
    ring += [(r, 0) for r in range(1, GRID - 1)] + [(r, GRID - 1) for r in range(1, GRID - 1)]
    for row, col in ring:
        x, y = at(row, col)
        if col + 1 < GRID and (row, col + 1) in ring:
            drawing.box("Metal5", x + 4.1, y - 0.6, x + PITCH - 0.6, y + 4.1)
            drawing.box("TopMetal1", x + STRIP[1], y + STRIP[0], x + PITCH + STRIP[0], y + STRIP[1])
            drawing.via("TopVia1", x + UNIT_UM + (PITCH - UNIT_UM) / 2, y + UNIT_UM / 2, 0.42)
        if row + 1 < GRID and (row + 1, col) in ring:
            drawing.box("Metal5", x - 0.6, y + 4.1, x + 4.1, y + PITCH - 0.6)
            drawing.box("TopMetal1", x + STRIP[0], y + STRIP[1], x + STRIP[1], y + PITCH + STRIP[0])

    # top plates: a TopMetal1 strip a row, joined by a TopMetal2 spine up the middle
    x_first, _ = at(0, 1)
    x_last, _ = at(0, GRID - 2)
    spine = x0 + (GRID / 2 - 0.5) * PITCH + UNIT_UM / 2
    for row in range(1, GRID - 1):
        _, y = at(row, 0)
        drawing.box("TopMetal1", x_first - STRIP_END, y + STRIP[0], x_last + UNIT_UM + STRIP_END, y + STRIP[1])
        drawing.via("TopVia2", spine, y + UNIT_UM / 2, 0.9)
    _, y_top = at(GRID - 1, 0)
    half = (STRIP[1] - STRIP[0]) / 2
    drawing.box("TopMetal2", spine - half, PITCH + STRIP[0], spine + half, y_top + PITCH + 3.0)
    drawing.pin("TopMetal2", f"top{prefix}", spine - half, y_top + PITCH + 0.5, spine + half, y_top + PITCH + 3.0)

    # bottom plates: a Metal4 track per bit and column, down to that bit's Metal3 bus
    def bus_y(slot):
        return -0.6 - 1.0 - BUS_WIDTH / 2 - slot * BUS_PITCH

    for col in range(1, GRID - 1):
        for slot, bit in enumerate(BITS):
            rows = [row for row in range(1, GRID - 1) if grid[row - 1, col - 1] == bit]
            if not rows:
                continue
            x, _ = at(0, col)
            track_x = x - 0.48 + TRACK_WIDTH / 2 + slot * TRACK_PITCH
            _, y_high = at(max(rows), col)
            drawing.box("Metal4", track_x - TRACK_WIDTH / 2, bus_y(slot) - BUS_WIDTH / 2,
                        track_x + TRACK_WIDTH / 2, y_high + 3.0)
            drawing.via("Via3", track_x, bus_y(slot), 0.19)
            for row in rows:
                _, y = at(row, col)
                drawing.via("Via4", track_x, y + 0.9, 0.19)
                drawing.via("Via4", track_x, y + 2.6, 0.19)

    x_left, x_right = x0 - 0.6, x0 + (GRID - 1) * PITCH + 4.1
    for slot, bit in enumerate(BITS):
        y = bus_y(slot)
        drawing.box("Metal3", x_left, y - BUS_WIDTH / 2, x_right, y + BUS_WIDTH / 2)
        end = x_left if label_left else x_right - 1.0
        drawing.pin("Metal3", f"b{prefix}{bit}", end, y - BUS_WIDTH / 2, end + 1.0, y + BUS_WIDTH / 2)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: sar_capdac.py OUT.gds")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sar_capdac")
    unit = unit_cell(layout)
    drawing = Drawing(layout, top)
    grid = centroid_map()

    # the n side is the mirror image of the p side
    x_n = GRID * PITCH + SIDE_GAP
    mirrored = {(row, 15 - col): bit for (row, col), bit in grid.items()}
    draw_side(drawing, unit, 0.0, "p", grid, True)
    draw_side(drawing, unit, x_n, "n", mirrored, False)

    # vss: the two dummy rings joined in Metal5 at the bottom and top rows
    for row in (0, GRID - 1):
        y = row * PITCH
        drawing.box("Metal5", (GRID - 1) * PITCH + 4.1, y - 0.6, x_n - 0.6, y + 4.1)
    drawing.pin("Metal5", "vss", (GRID - 1) * PITCH + 4.1, -0.6, x_n - 0.6, 4.1)

    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
