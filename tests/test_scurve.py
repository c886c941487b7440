"""Short tests of the S-curve fit: known sigma and trip, both signs, the stated uncertainty, bad input."""

import math
import pathlib
import random
import subprocess
import sys

import pytest

from measure import scurve
from measure.codes import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = [-0.5e-3, -0.25e-3, 0.0, 0.25e-3, 0.5e-3]


def expected_ones(vids, trip, sigma, count):
    return [round(count * scurve.cdf((v - trip) / sigma)) for v in vids]


def log(vids, ones, counts, order=None):
    order = range(len(vids)) if order is None else order
    return "".join(f"vid_{k} = {vids[k]:.9g}\nones_{k} = {ones[k]}\ncount_{k} = {counts[k]}\n" for k in order)


@pytest.mark.parametrize("trip", [120e-6, -120e-6])
def test_known_sigma_and_trip(trip):
    # A noise-free S-curve from a million decisions a level: a factor of 2 in sigma or a lost sign of the
    # trip would be far outside these bounds.
    counts = [10 ** 6] * len(LEVELS)
    result = scurve.fit(LEVELS, expected_ones(LEVELS, trip, 350e-6, 10 ** 6), counts)
    assert result.sigma == pytest.approx(350e-6, rel=1e-3)
    assert result.trip == pytest.approx(trip, abs=1e-6)
    assert result.sigma_sd < 1e-6 and result.trip_sd < 1e-6


def test_falling_curve_is_a_swapped_input():
    ones = expected_ones(LEVELS, 0.0, 350e-6, 40)
    with pytest.raises(MeasureError, match="falls"):
        scurve.fit(LEVELS, ones[::-1], [40] * len(LEVELS))


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0], [2, 0, 4, 1, 3]])
def test_levels_are_taken_by_input_not_by_index(order):
    # The same levels printed under shuffled indices, descending inputs included, give the same fit.
    vids = [LEVELS[k] for k in order]
    ones = [expected_ones(LEVELS, 80e-6, 300e-6, 1000)[k] for k in order]
    figures = scurve.figures(log(vids, ones, [1000] * 5))
    assert figures["noise_uv"] == pytest.approx(300, rel=0.02)
    assert figures["trip_uv"] == pytest.approx(80, abs=6)


def test_stated_uncertainty_matches_the_spread_of_repeated_fits():
    # 300 seeded repeats of 5 x 24 decisions: the spread of the fitted sigma and trip should match the standard
    # deviations that the fit states, within a fifth (a factor of 2 in either would show).
    draw = random.Random(11)
    sigmas, trips, stated_sigma, stated_trip = [], [], [], []
    for _ in range(300):
        ones = [sum(draw.random() < scurve.cdf((v - 50e-6) / 350e-6) for _ in range(24)) for v in LEVELS]
        try:
            result = scurve.fit(LEVELS, ones, [24] * len(LEVELS))
        except MeasureError:
            continue
        sigmas.append(result.sigma)
        trips.append(result.trip)
        stated_sigma.append(result.sigma_sd)
        stated_trip.append(result.trip_sd)
    assert len(sigmas) > 280

    def spread(values):
        mean = sum(values) / len(values)
        return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))

    assert sum(sigmas) / len(sigmas) == pytest.approx(350e-6, rel=0.08)
    assert sum(trips) / len(trips) == pytest.approx(50e-6, abs=15e-6)
    assert spread(sigmas) == pytest.approx(sorted(stated_sigma)[len(stated_sigma) // 2], rel=0.2)
    assert spread(trips) == pytest.approx(sorted(stated_trip)[len(stated_trip) // 2], rel=0.2)


GOOD_ONES = [2, 6, 12, 18, 22]


@pytest.mark.parametrize("text, words", [
    ("", "0 levels"),
    (log(LEVELS[:2], GOOD_ONES[:2], [24] * 2), "at least 3"),
    (log(LEVELS, GOOD_ONES, [24] * 5).replace("ones_3 = 18\n", ""), "not printed for the same levels"),
    (log(LEVELS, GOOD_ONES, [24] * 5).replace("count_0 = 24\n", ""), "not printed for the same levels"),
    (log(LEVELS, GOOD_ONES, [24] * 5).replace("ones_2 = 12", "ones_2 = 1x"), "not a number"),
    (log(LEVELS, GOOD_ONES, [24] * 5).replace("ones_2 = 12", "ones_2 = nan"), "not finite"),
    (log(LEVELS, GOOD_ONES, [24] * 5).replace("ones_2 = 12", "ones_2 = 12.5"), "not a whole number"),
    (log(LEVELS, GOOD_ONES, [24] * 5).replace("ones_2 = 12", "ones_2 = 25"), "not a whole number"),
    (log(LEVELS, GOOD_ONES, [24] * 5).replace("ones_2 = 12", "ones_2 = -1"), "not a whole number"),
    (log(LEVELS, GOOD_ONES, [24] * 5).replace("count_1 = 24", "count_1 = 0"), "not a positive whole number"),
    (log([0.0, 0.0, 1e-4, 2e-4, 3e-4], GOOD_ONES, [24] * 5), "same input"),
    (log(LEVELS, [0, 0, 12, 24, 24], [24] * 5), "1 levels lie between"),
    (log(LEVELS, [0, 1, 2, 3, 4], [24] * 5), "outside the levels"),
    (log(LEVELS, GOOD_ONES, [24] * 5) + "ones_2 = 13\n", "twice"),
])
def test_missing_or_garbled_input_fails(text, words):
    with pytest.raises(MeasureError, match=words):
        scurve.figures(text)


def test_command_fails_on_a_missing_file_and_prints_on_a_good_one(tmp_path):
    run = [sys.executable, "-m", "measure", "scurve"]
    missing = subprocess.run(run + [str(tmp_path / "none.log")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 1 and "measure scurve" in missing.stderr
    good = subprocess.run(run + [str(ROOT / "tests/cases/latch_noise_run_log.txt")], cwd=ROOT, capture_output=True,
                          text=True)
    assert good.returncode == 0, good.stderr
    assert "noise_uv = " in good.stdout and "trip_uv = " in good.stdout
