"""Short tests of the measurements in measure/: known answers, factors of 2, swapped signs, both orders, bad input."""

import pathlib
import subprocess
import sys

import pytest

from measure import codes
from measure.__main__ import dc, ripple

LSB = codes.LSB_V
ROOT = pathlib.Path(__file__).resolve().parent.parent
STEPS = [-448, -320, -192, -64, 64, 192, 320, 448]      # inputs as whole LSB, so the ideal codes are whole too
VINS = [k * LSB for k in STEPS]


def log(vins, found, name="code"):
    return "\n".join(f"vin_{i} = {v:.9e}\n{name}_{i} = {c}" for i, (v, c) in enumerate(zip(vins, found), 1))


def test_ideal_codes_have_no_error():
    found = [512 + k for k in STEPS]
    assert codes.code_error_lsb(VINS, found) == pytest.approx(0, abs=1e-9)
    assert codes.line_error_lsb(VINS, found) == pytest.approx(0, abs=1e-9)
    assert codes.gain_error_pct(VINS, found) == pytest.approx(0, abs=1e-9)


def test_one_code_off_by_two_reads_two():
    # A factor of 2 in the LSB or the error would read 1 or 4.
    found = [512 + k for k in STEPS]
    found[5] += 2
    assert codes.code_error_lsb(VINS, found) == pytest.approx(2, abs=1e-9)


def test_line_error_of_one_outlier_is_its_leverage_share():
    # For a lone outlier d at point i the least-squares residual there is d * (1 - h_ii), h_ii = 1/n + (x_i - mean)^2 / Sxx.
    found = [512 + k for k in STEPS]
    found[1] += 6
    n, mean = len(STEPS), sum(STEPS) / len(STEPS)
    sxx = sum((x - mean) ** 2 for x in STEPS)
    expected = 6 * (1 - 1 / n - (STEPS[1] - mean) ** 2 / sxx)
    assert codes.line_error_lsb(VINS, found) == pytest.approx(expected, rel=1e-9)


def test_gain_and_offset_leave_line_error_zero_but_not_code_error():
    found = [500 + k // 2 for k in STEPS]            # half the gain, 12 codes low: a straight line still
    assert codes.line_error_lsb(VINS, found) == pytest.approx(0, abs=1e-9)
    assert codes.code_error_lsb(VINS, found) == pytest.approx(12 + 224, abs=1e-9)
    assert codes.gain_error_pct(VINS, found) == pytest.approx(-50, abs=1e-9)


def test_swapped_sign_is_caught():
    found = [512 - k for k in STEPS]
    assert codes.code_error_lsb(VINS, found) == pytest.approx(2 * 448, abs=1e-9)
    assert codes.gain_error_pct(VINS, found) == pytest.approx(-200, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1, -3), (-3, 1)])
def test_worst_code_error_in_both_orders(first, second):
    found = [512 + k for k in STEPS]
    found[2] += first
    found[6] += second
    assert codes.code_error_lsb(VINS, found) == pytest.approx(3, abs=1e-9)


@pytest.mark.parametrize("quiet, disturbed", [([500, 600, 700], [501, 597, 700]), ([500, 600, 700], [497, 601, 700])])
def test_code_shift_worst_in_both_orders(quiet, disturbed):
    assert codes.code_shift_lsb(quiet, disturbed) == 3
    assert codes.code_shift_lsb(disturbed, quiet) == 3


def test_dc_reads_a_deck_log():
    text = (ROOT / "tests/cases/dc_run_log.txt").read_text()
    figures = dc(text)
    # The case's codes are the ideal ones rounded to the nearest whole code: at most half an LSB off.
    assert 0.2 < figures["code_error_lsb"] <= 0.5
    assert figures["line_error_lsb"] <= 0.5


RIPPLE_QUIET = [520, 520, 765, 765, 259, 259]


def ripple_log(disturbed, order=range(6)):
    return "".join(f"code_{k + 1} = {RIPPLE_QUIET[k]}\nrcode_{k + 1} = {disturbed[k]}\n" for k in order)


def test_ripple_pairs_codes_by_index():
    # Printed out of index order: the pairs are matched by index, and pair 5 moved by 2.
    disturbed = [520, 521, 765, 765, 257, 259]
    assert ripple(ripple_log(disturbed, order=[5, 2, 0, 4, 1, 3]))["code_shift_lsb"] == 2


def test_ripple_needs_all_six_pairs():
    with pytest.raises(codes.MeasureError, match="at least 6"):
        ripple(ripple_log(RIPPLE_QUIET, order=range(5)))


@pytest.mark.parametrize("text, words", [
    ("", "0 values"),
    (log(VINS[:7], [512 + k for k in STEPS[:7]]), "at least 8"),
    (log(VINS, [512 + k for k in STEPS]).replace("code_4 = 448\n", ""), "not printed for the same inputs"),
    (log(VINS, [512 + k for k in STEPS]).replace("code_3 = 320", "code_3 = 3x0"), "not a number"),
    (log(VINS, [512 + k for k in STEPS]).replace("code_3 = 320", "code_3 = nan"), "not finite"),
    (log(VINS, [512 + k for k in STEPS]).replace("code_3 = 320", "code_3 = 320.5"), "not a 10-bit code"),
    (log(VINS, [512 + k for k in STEPS]).replace("code_3 = 320", "code_3 = 1024"), "not a 10-bit code"),
    (log(VINS, [512 + k for k in STEPS]) + "\ncode_3 = 321", "twice"),
    (log([0.1] * 8, [512 + k for k in STEPS]), "all inputs are equal"),
])
def test_missing_or_garbled_input_fails(text, words):
    with pytest.raises(codes.MeasureError, match=words):
        dc(text)


def test_command_fails_on_a_missing_file_and_prints_on_a_good_one(tmp_path):
    run = [sys.executable, "-m", "measure", "dc"]
    missing = subprocess.run(run + [str(tmp_path / "none.log")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 1 and "measure dc" in missing.stderr
    good = subprocess.run(run + [str(ROOT / "tests/cases/dc_run_log.txt")], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and "line_error_lsb = " in good.stdout
