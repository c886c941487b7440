#!/usr/bin/env python3
"""Our own check of LU.b and the wide-metal spacing rules on a GDS.

Usage: rule_check.py FILE.gds [CELL [NETLIST]]; with a netlist, its ports of CELL are looked for as labels.
"""

import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
TIE_REACH = 20.0

# figure, layer, wider than, run above, space (um)
WIDE_RULES = [
    ("metal1_wide", (8, 0), 0.3, 1.0, 0.22),
    ("metal2_wide", (10, 0), 0.39, 1.0, 0.24),
    ("metal3_wide", (30, 0), 0.39, 1.0, 0.24),
    ("metal4_wide", (50, 0), 0.39, 1.0, 0.24),
    ("metal5_wide", (67, 0), 0.39, 1.0, 0.24),
    ("metal2_wide10", (10, 0), 10.0, 10.0, 0.6),
    ("metal3_wide10", (30, 0), 10.0, 10.0, 0.6),
    ("metal4_wide10", (50, 0), 10.0, 10.0, 0.6),
    ("metal5_wide10", (67, 0), 10.0, 10.0, 0.6),
    ("topmetal2_wide", (134, 0), 5.0, 50.0, 5.0),
]


def read(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise ValueError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells")
        cell = tops[0]
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def latch_up(layout, cell):
    """N+ outside an n-well that lies farther than 20 um from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    n_plus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    reach = int(round(TIE_REACH / layout.dbu))
    far = n_plus - ties.sized(reach)
    return far.count()


def wide_space(layout, cell, spec, wider, run, space):
    """Facing edges closer than space, one of them on a part wider than wider, over a run above run."""
    dbu = layout.dbu
    metal = region(layout, cell, spec)
    half = int(round(wider / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    wide_edges = wide.edges()
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                              int(round(run / dbu)) + 1)
    count = 0
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not (db.Edges([edge]) & wide_edges).is_empty():
                count += 1
                break
    return count


def netlist_ports(path, cell_name):
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell_name:
                return words[2:]
    raise ValueError(f"no subcircuit {cell_name} in {path}")


def labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.add(shape.text.string)
    return found


def main():
    if len(sys.argv) not in (2, 3, 4):
        sys.exit("usage: rule_check.py FILE.gds [CELL [NETLIST]]")
    try:
        layout, cell = read(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
        ports = netlist_ports(sys.argv[3], cell.name) if len(sys.argv) == 4 else None
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"rule_check: {error}")

    if ports is not None:
        missing = [port for port in ports if port not in labels(layout, cell)]
        print(f"unlabelled_ports = {len(missing)}")

    lu_b = latch_up(layout, cell)
    print(f"lu_b_violations = {lu_b}")

    total = 0
    for name, spec, wider, run, space in WIDE_RULES:
        found = wide_space(layout, cell, spec, wider, run, space)
        total += found
        print(f"{name}_space_violations = {found}")
    print(f"wide_space_violations = {total}")


if __name__ == "__main__":
    main()
