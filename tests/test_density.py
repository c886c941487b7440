"""Known answers of measure/density.py: missing and wide codes, a bow, worsts in both orders, bad records."""

import bisect
import math

import pytest

from measure.codes import MeasureError
from measure.density import ramp, sine

IDEAL = {k: k - 0.5 for k in range(1, 1024)}       # transition into code k on the rounding transfer, in LSB
PER_LSB = 100
SINE_POINTS = 2 ** 18
SINE_CYCLES = 65537                                  # odd, so coprime with the record: every phase once


def converter(transitions):
    levels = [transitions[k] for k in range(1, 1024)]
    return lambda level: bisect.bisect_right(levels, level)


def ramp_record(transitions=IDEAL, per_lsb=PER_LSB):
    """A ramp from -1.5 to 1024.5 LSB, overdriving both ends, per_lsb samples an LSB."""
    convert = converter(transitions)
    return [convert(-1.5 + (i + 0.5) / per_lsb) for i in range(1026 * per_lsb)]


def sine_record(transitions=IDEAL, amplitude=520, offset=511.5, points=SINE_POINTS):
    convert = converter(transitions)
    phases = (2 * math.pi * SINE_CYCLES * i / points + 0.1 for i in range(points))
    return [convert(offset + amplitude * math.sin(phase)) for phase in phases]


RECORDS = {"ramp": (ramp, ramp_record), "sine": (sine, sine_record)}


def measured(kind, transitions):
    measure, record = RECORDS[kind]
    return measure(record(transitions))


def with_changes(**moved):
    transitions = dict(IDEAL)
    for name, level in moved.items():
        transitions[int(name[1:])] = level
    return transitions


@pytest.mark.parametrize("kind", RECORDS)
def test_ideal_converter_reads_zero(kind):
    result = measured(kind, IDEAL)
    assert result.codes == list(range(1, 1023))
    assert abs(result.worst_dnl) < 0.02
    assert abs(result.worst_inl) < 0.02


@pytest.mark.parametrize("kind", RECORDS)
def test_missing_code_reads_minus_one(kind):
    # Code 300 shrunk to nothing: code 301 takes its LSB and is twice as wide.
    result = measured(kind, with_changes(t301=299.5))
    dnl = dict(zip(result.codes, result.dnl))
    assert dnl[300] == -1
    assert dnl[301] == pytest.approx(1, abs=0.02)
    assert abs(dnl[299]) < 0.02 and abs(dnl[302]) < 0.02
    assert (result.worst_dnl, result.worst_dnl_code) == (-1, 300)


@pytest.mark.parametrize("kind", RECORDS)
def test_double_width_code_reads_plus_one(kind):
    # Code 700 takes half an LSB from each neighbour.
    result = measured(kind, with_changes(t700=699.0, t701=701.0))
    dnl = dict(zip(result.codes, result.dnl))
    assert dnl[700] == pytest.approx(1, abs=0.02)
    assert dnl[699] == pytest.approx(-0.5, abs=0.02)
    assert dnl[701] == pytest.approx(-0.5, abs=0.02)
    assert result.worst_dnl_code == 700
    inl = dict(zip(result.codes, result.inl))
    assert inl[699] == pytest.approx(-0.5, abs=0.02)
    assert inl[700] == pytest.approx(0.5, abs=0.02)
    assert inl[701] == pytest.approx(0, abs=0.02)


@pytest.mark.parametrize("kind", RECORDS)
@pytest.mark.parametrize("upper, reading", [(400.0, -0.5), (401.0, 0.5)])
def test_narrow_and_wide_codes_read_with_their_sign(kind, upper, reading):
    result = measured(kind, with_changes(t401=upper))
    dnl = dict(zip(result.codes, result.dnl))
    assert dnl[400] == pytest.approx(reading, abs=0.02)
    assert dnl[401] == pytest.approx(-reading, abs=0.02)


@pytest.mark.parametrize("kind", RECORDS)
@pytest.mark.parametrize("bow", [1.5, -1.5])
def test_quadratic_bow_reads_its_end_point_inl(kind, bow):
    transitions = {k: k - 0.5 + bow * (1 - ((k - 512) / 511.5) ** 2) for k in range(1, 1024)}
    result = measured(kind, transitions)

    # End-point INL of code k: its upper transition against the line through the first and last measured edges.
    first, last = result.codes[0], result.codes[-1]
    start, stop = transitions[first], transitions[last + 1]
    slope = (stop - start) / (last + 1 - first)
    known = {k: (transitions[k + 1] - start) / slope - (k + 1 - first) for k in result.codes}

    assert max(abs(value - known[k]) for k, value in zip(result.codes, result.inl)) < 0.05
    assert result.worst_inl == pytest.approx(max(known.values(), key=abs), abs=0.05)
    assert abs(result.worst_inl_code - 511) < 60


def test_sine_amplitude_and_offset_are_estimated():
    result = sine(sine_record(amplitude=520, offset=509.25))
    assert result.amplitude == pytest.approx(520, abs=0.05)
    assert result.offset == pytest.approx(509.25, abs=0.05)


def test_sine_inside_the_range_measures_the_codes_it_crosses():
    # -0.5 dBFS stays clear of both end codes: the measured codes are those strictly inside its own range.
    amplitude = 512 * 10 ** (-0.5 / 20)
    result = sine(sine_record(amplitude=amplitude))
    assert result.codes[0] == round(511.5 - amplitude) + 1
    assert result.codes[-1] == round(511.5 + amplitude) - 1
    assert result.amplitude == pytest.approx(amplitude, abs=0.05)
    assert abs(result.worst_dnl) < 0.03


def ramp_of_hits(changes, base=100):
    """A ramp record given as hits a code: `base` everywhere, changed at some codes."""
    hits = [base] * 1024
    for code, count in changes.items():
        hits[code] = count
    return [code for code in range(1024) for _ in range(hits[code])]


@pytest.mark.parametrize("low, high", [(0.6, -0.7), (-0.7, 0.6), (-0.6, 0.7), (0.7, -0.6)])
def test_worst_dnl_in_both_orders(low, high):
    # Code 100 takes the balance, so the mean stays exactly 100 hits and every DNL is exact.
    changes = {100: round(100 * (1 - low - high)), 300: round(100 * (1 + low)), 700: round(100 * (1 + high))}
    result = ramp(ramp_of_hits(changes))
    value, code = (low, 300) if abs(low) > abs(high) else (high, 700)
    assert result.worst_dnl == pytest.approx(value, abs=1e-9)
    assert result.worst_dnl_code == code


@pytest.mark.parametrize("low, high", [(0.6, -0.7), (-0.7, 0.6), (-0.6, 0.7), (0.7, -0.6)])
def test_worst_inl_in_both_orders(low, high):
    # A step of DNL and its return on the next code leaves a one-code INL of that step.
    changes = {
        200: round(100 * (1 + low)), 201: round(100 * (1 - low)),
        600: round(100 * (1 + high)), 601: round(100 * (1 - high)),
    }
    result = ramp(ramp_of_hits(changes))
    value, code = (low, 200) if abs(low) > abs(high) else (high, 600)
    assert result.worst_inl == pytest.approx(value, abs=1e-9)
    assert result.worst_inl_code == code
    assert result.inl[-1] == pytest.approx(0, abs=1e-9)


def test_too_few_hits_for_the_resolution_fail():
    with pytest.raises(MeasureError, match="needed for 0.05 LSB"):
        ramp(ramp_record(per_lsb=19))
    assert ramp(ramp_record(per_lsb=19), resolution=0.1).worst_dnl == pytest.approx(0, abs=0.1)
    with pytest.raises(MeasureError, match="needed for 0.05 LSB"):
        sine(sine_record(points=30000))           # 26 hits a code on average, 18 at the middle


GOOD = ramp_record(per_lsb=20)


@pytest.mark.parametrize("measure", [ramp, sine])
@pytest.mark.parametrize("record, words", [
    (None, "no record"),
    ([], "empty"),
    ([512] * 5000, "too few"),
    ([511, 512, 513] * 5000, "too few"),
    (GOOD[:-1] + [1024], "10-bit"),
    ([-1] + GOOD[1:], "10-bit"),
    (GOOD[:-1] + [511.5], "whole code"),
    (GOOD[:-1] + [math.inf], "whole code"),
    (GOOD[:-1] + ["512"], "not a number"),
    (GOOD[:-1] + [None], "not a number"),
    (" ".join(map(str, GOOD)), "text"),
    (3.5, "not a list"),
])
def test_missing_short_or_garbled_record_fails(measure, record, words):
    with pytest.raises(MeasureError, match=words):
        measure(record)


@pytest.mark.parametrize("resolution", [0, -0.05, 2, "0.05", None, math.nan])
def test_garbled_resolution_fails(resolution):
    with pytest.raises(MeasureError, match="resolution"):
        ramp(GOOD, resolution)
