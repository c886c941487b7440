"""Our own LU.b and wide-metal spacing checks (layout/rule_check.py) on small drawn cases."""

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from measure import figures as figure_lines

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rule_check.py"
CASES = ROOT / "tests" / "cases" / "layout"

ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METAL1, METAL3, TOPMETAL2 = (8, 0), (30, 0), (134, 0)


def draw(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def figures(path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, check=True)
    return {name: int(value) for name, value in figure_lines.read(run.stdout, SCRIPT.name).items()}


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


# latch-up: N+ within 20 um of a substrate tie

def test_lu_b_far_n_plus_found(tmp_path):
    gds = draw(tmp_path / "far.gds", tie(0, 0) + [(ACTIV, (25, 0, 27, 1))])
    assert figures(gds)["lu_b_violations"] == 1


def test_lu_b_near_n_plus_passes(tmp_path):
    gds = draw(tmp_path / "near.gds", tie(0, 0) + [(ACTIV, (10, 0, 12, 1))])
    assert figures(gds)["lu_b_violations"] == 0


def test_lu_b_tie_without_contact_is_no_tie(tmp_path):
    boxes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (ACTIV, (10, 0, 12, 1))]
    assert figures(draw(tmp_path / "bare.gds", boxes))["lu_b_violations"] == 1


# wide Metal1: 0.22 um beside a line wider than 0.3 um

def test_metal1_wide_space_found(tmp_path):
    boxes = [(METAL1, (0, 0, 5, 1)), (METAL1, (0, 1.2, 3, 1.4))]
    assert figures(draw(tmp_path / "m1.gds", boxes))["metal1_wide_space_violations"] == 1


def test_metal1_wide_space_clean(tmp_path):
    boxes = [(METAL1, (0, 0, 5, 1)), (METAL1, (0, 1.23, 3, 1.43))]
    assert figures(draw(tmp_path / "m1.gds", boxes))["metal1_wide_space_violations"] == 0


def test_metal1_short_run_passes(tmp_path):
    boxes = [(METAL1, (0, 0, 5, 1)), (METAL1, (0, 1.2, 0.9, 1.4))]
    assert figures(draw(tmp_path / "m1.gds", boxes))["metal1_wide_space_violations"] == 0


def test_metal1_narrow_lines_pass(tmp_path):
    boxes = [(METAL1, (0, 0, 5, 0.3)), (METAL1, (0, 0.5, 5, 0.8))]
    assert figures(draw(tmp_path / "m1.gds", boxes))["metal1_wide_space_violations"] == 0


# Metal3: 0.24 um beside a line wider than 0.39 um, 0.6 um where width and run pass 10 um

def test_metal3_wide_space_found(tmp_path):
    boxes = [(METAL3, (0, 0, 5, 0.5)), (METAL3, (0, 0.72, 3, 0.92))]
    assert figures(draw(tmp_path / "m3.gds", boxes))["metal3_wide_space_violations"] == 1


def test_metal3_very_wide_space_found(tmp_path):
    boxes = [(METAL3, (0, 0, 12, 12)), (METAL3, (0, 12.5, 12, 13))]
    found = figures(draw(tmp_path / "m3.gds", boxes))
    assert found["metal3_wide10_space_violations"] == 1
    assert found["metal3_wide_space_violations"] == 0


def test_metal3_very_wide_space_clean(tmp_path):
    boxes = [(METAL3, (0, 0, 12, 12)), (METAL3, (0, 12.61, 12, 13))]
    assert figures(draw(tmp_path / "m3.gds", boxes))["wide_space_violations"] == 0


# TopMetal2: 5 um beside a line wider than 5 um over a run above 50 um

def test_topmetal2_wide_space_found(tmp_path):
    boxes = [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12))]
    assert figures(draw(tmp_path / "tm2.gds", boxes))["topmetal2_wide_space_violations"] == 1


def test_topmetal2_short_run_passes(tmp_path):
    boxes = [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 40, 12))]
    assert figures(draw(tmp_path / "tm2.gds", boxes))["topmetal2_wide_space_violations"] == 0


# unreadable input

def test_missing_gds_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True)
    assert run.returncode != 0


def test_garbled_gds_fails():
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "garbled_gds.bin")], capture_output=True)
    assert run.returncode != 0


@pytest.mark.parametrize("count", [0, 2])
def test_top_cell_must_be_one(tmp_path, count):
    layout = db.Layout()
    for index in range(count):
        layout.create_cell(f"cell{index}")
    layout.write(str(tmp_path / "tops.gds"))
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "tops.gds")], capture_output=True)
    assert run.returncode != 0
