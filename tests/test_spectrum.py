"""Known answers of measure/spectrum.py: an ideal quantiser, planted harmonics, factors of 2, wrong M, bad records."""

import cmath
import math
import random

import pytest

from measure.codes import MeasureError
from measure.spectrum import analyse, fft

N = 4096
M = 2035                        # 496.8 kHz at 1 MS/s, the bench's near-Nyquist tone
FULL = 512                      # full-scale amplitude in LSB; codes span -0.5..1023.5 on the rounding transfer
MIDDLE = 511.5
BACKED_OFF = FULL * 10 ** (-0.5 / 20)
IDEAL_DB = 20 * math.log10(2) * 10 + 10 * math.log10(1.5)


def quantised(amplitude, cycles=M, points=N, phase=0.3, harmonics=()):
    """Codes of an ideal 10-bit quantiser (round to nearest, clipped) of a sine plus (order, dBc) harmonics."""
    record = []
    for i in range(points):
        theta = 2 * math.pi * cycles * i / points + phase
        level = MIDDLE + amplitude * math.sin(theta)
        for order, dbc in harmonics:
            level += amplitude * 10 ** (dbc / 20) * math.sin(order * theta)
        record.append(min(1023, max(0, math.floor(level + 0.5))))
    return record


def test_fft_matches_the_direct_transform():
    rng = random.Random(1)
    values = [rng.uniform(-1, 1) for _ in range(64)]
    direct = [sum(x * cmath.exp(-2j * math.pi * k * n / 64) for n, x in enumerate(values)) for k in range(64)]
    assert all(abs(a - b) < 1e-9 for a, b in zip(fft(values), direct))


@pytest.mark.parametrize("cycles, phase", [(M, 0.3), (M, 1.3), (127, 0.0), (1, 0.7)])
def test_ideal_quantiser_at_full_scale_reads_six_n_plus_one_point_seven_six(cycles, phase):
    result = analyse(quantised(FULL, cycles, phase=phase), cycles)
    assert result.sndr_db == pytest.approx(IDEAL_DB, abs=0.3)
    assert result.enob == pytest.approx(10, abs=0.05)
    assert result.signal_bin == cycles


def test_ideal_quantiser_at_minus_half_dbfs_loses_half_a_db():
    result = analyse(quantised(BACKED_OFF), M)
    assert result.sndr_db == pytest.approx(IDEAL_DB - 0.5, abs=0.3)


def test_powers_are_one_sided_in_lsb_squared():
    # A factor of 2 in the one-sided fold would read the signal at a^2 or a^2 / 4, the noise at 1/6 or 1/24.
    result = analyse(quantised(BACKED_OFF), M)
    assert result.signal_power == pytest.approx(BACKED_OFF ** 2 / 2, rel=1e-3)
    assert result.noise_power + sum(result.harmonic_powers) == pytest.approx(1 / 12, rel=0.1)


def test_half_the_amplitude_reads_six_db_less():
    full = analyse(quantised(BACKED_OFF), M)
    half = analyse(quantised(BACKED_OFF / 2), M)
    assert full.sndr_db - half.sndr_db == pytest.approx(20 * math.log10(2), abs=0.3)
    assert half.signal_power == pytest.approx(full.signal_power / 4, rel=1e-3)


def test_harmonics_fold_into_the_first_nyquist_zone():
    result = analyse(quantised(BACKED_OFF), M)
    assert result.harmonic_bins == [26, 2009, 52, 1983, 78, 1957, 104, 1931]


@pytest.mark.parametrize("harmonics, thd", [
    ([(2, -50)], -50),
    ([(3, -45)], -45),
    ([(2, -50), (3, -45)], 10 * math.log10(10 ** -5 + 10 ** -4.5)),
])
def test_planted_harmonics_give_their_thd(harmonics, thd):
    result = analyse(quantised(BACKED_OFF, harmonics=harmonics), M)
    assert result.thd_db == pytest.approx(thd, abs=0.2)
    assert result.sfdr_db == pytest.approx(-max(dbc for _, dbc in harmonics), abs=0.2)
    assert result.sndr_db < -thd + 0.2


def test_second_harmonic_lands_at_its_own_bin():
    # Planted at -50 dBc: the 2nd reads it, the 3rd stays near the quantisation floor.
    result = analyse(quantised(BACKED_OFF, harmonics=[(2, -50)]), M)
    second, third = (10 * math.log10(p / result.signal_power) for p in result.harmonic_powers[:2])
    assert second == pytest.approx(-50, abs=0.2)
    assert third < -70


def test_signal_bin_is_found_without_the_cycle_count():
    assert analyse(quantised(BACKED_OFF, cycles=1021)).signal_bin == 1021


@pytest.mark.parametrize("cycles, words", [
    (2037, "largest bin is 2035"),
    (2036, "shares a factor"),
    (0, "outside"),
    (2048, "outside"),
    (4095, "outside"),
    (-2035, "outside"),
    (2035.0, "whole number"),
    ("2035", "whole number"),
])
def test_wrong_cycle_count_fails(cycles, words):
    with pytest.raises(MeasureError, match=words):
        analyse(quantised(BACKED_OFF), cycles)


def test_incoherent_record_fails_without_the_cycle_count():
    with pytest.raises(MeasureError, match="not coherent"):
        analyse(quantised(BACKED_OFF, cycles=2034))


GOOD = quantised(BACKED_OFF)


@pytest.mark.parametrize("record, words", [
    (None, "no record"),
    ([], "empty"),
    (GOOD[:32], "at least 64"),
    (GOOD[:1000], "power of two"),
    ([512] * N, "no signal"),
    (GOOD[:-1] + [1024], "10-bit"),
    ([-1] + GOOD[1:], "10-bit"),
    (GOOD[:-1] + [511.5], "whole code"),
    (GOOD[:-1] + [math.nan], "whole code"),
    (GOOD[:-1] + ["512"], "not a number"),
    (GOOD[:-1] + [None], "not a number"),
    (GOOD[:-1] + [True], "not a number"),
    (" ".join(map(str, GOOD)), "text"),
    (42, "not a list"),
])
def test_missing_short_or_garbled_record_fails(record, words):
    with pytest.raises(MeasureError, match=words):
        analyse(record, M)
