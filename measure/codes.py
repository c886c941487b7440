"""Read the codes that a bench deck printed, and measure them against the ideal transfer and a fitted line.

A deck prints, for each DC input k (1, 2, ...), the lines `vin_k = VOLTS` and `code_k = CODE`; the ripple deck
prints `code_k` for the quiet run and `rcode_k` for the run with supply ripple. Everything here is plain Python so
that it runs in any interpreter that signoff's post scripts start.
"""

import math
import re

LSB_V = 1.6 / 1024          # full scale +-0.8 V differential, 10 bits: 1.5625 mV
MID_CODE = 512
CODES = 1024

_LINE = re.compile(r"^\s*([A-Za-z_]\w*?)_(\d+)\s*=\s*(\S+)\s*$")


class MeasureError(ValueError):
    """The deck's output can't give the figure: a missing, repeated or garbled value."""


def read(text, names):
    """{name: {k: value}} for the lines `NAME_k = value` with NAME in names. A garbled or repeated value fails."""
    found = {name: {} for name in names}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match[1] not in found:
            continue
        name, index, word = match[1], int(match[2]), match[3]
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name}_{index} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name}_{index} is not finite: {word!r}")
        if index in found[name] and found[name][index] != value:
            raise MeasureError(f"{name}_{index} is printed twice with different values")
        found[name][index] = value
    return found


def paired(text, first, second, least=2):
    """Lists of equal length, in index order, of the values of two names; every index must have both."""
    values = read(text, (first, second))
    a, b = values[first], values[second]
    if len(a) < least:
        raise MeasureError(f"{len(a)} values of {first}, at least {least} needed")
    if set(a) != set(b):
        missing = sorted(set(a) ^ set(b))
        raise MeasureError(f"{first} and {second} are not printed for the same inputs: {missing} lack one")
    order = sorted(a)
    return [a[k] for k in order], [b[k] for k in order]


def _check_codes(codes):
    for code in codes:
        if code != int(code) or not 0 <= code < CODES:
            raise MeasureError(f"{code!r} is not a 10-bit code")


def ideal_code(vin):
    """The ideal transfer of the specification: 512 + vin / 1.5625 mV."""
    return MID_CODE + vin / LSB_V


def code_error_lsb(vins, codes):
    """Largest |code - ideal code| over the inputs, in LSB."""
    _check_codes(codes)
    return max(abs(code - ideal_code(vin)) for vin, code in zip(vins, codes))


def fit_line(xs, ys):
    """Least-squares line y = gain * x + offset through the points."""
    n = len(xs)
    if n < 2:
        raise MeasureError("a line needs at least two points")
    if max(xs) == min(xs):
        raise MeasureError("all inputs are equal, so no line can be fitted")
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    gain = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return gain, my - gain * mx


def line_error_lsb(vins, codes):
    """Largest distance, in LSB, of a code from the least-squares line through all the codes."""
    _check_codes(codes)
    gain, offset = fit_line(vins, codes)
    return max(abs(code - (gain * vin + offset)) for vin, code in zip(vins, codes))


def gain_error_pct(vins, codes):
    """Slope of the fitted line against the ideal 1 / LSB, in percent (negative: fewer codes than ideal)."""
    gain, _ = fit_line(vins, codes)
    return (gain * LSB_V - 1) * 100


def code_shift_lsb(quiet, disturbed):
    """Largest |code moved| between two runs of the same inputs."""
    _check_codes(quiet)
    _check_codes(disturbed)
    return max(abs(a - b) for a, b in zip(quiet, disturbed))
