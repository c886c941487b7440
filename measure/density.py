"""DNL and INL by code density, from a record of a ramp or of a sine."""

import math
import numbers
from dataclasses import dataclass

from .codes import CODES, MeasureError
from .spectrum import checked


@dataclass
class Linearity:
    """DNL and INL in LSB for the codes measured, in code order.

    Only codes strictly between the lowest and the highest code of the record are measured. Those two end codes
    (0 and 1023 for a record that reaches both ends of the range) also collect the input beyond them, so their
    width is unknown. INL is end-point corrected: INL[k] is how far the upper transition of code k lies from the
    straight line through the lower transition of the first measured code and the upper transition of the last,
    so it is the running sum of DNL and ends at 0. The worst values are the largest in magnitude, with their sign
    and their code. Amplitude and offset are in LSB on the code scale (the record's estimate for a sine, None for
    a ramp).
    """

    codes: list
    dnl: list
    inl: list
    worst_dnl: float
    worst_dnl_code: int
    worst_inl: float
    worst_inl_code: int
    amplitude: float = None
    offset: float = None


def histogram(codes):
    """Hits a code, 0..1023. A missing, empty, garbled or out-of-range record fails."""
    hits = [0] * CODES
    for code in checked(codes):
        hits[code] += 1
    return hits


def ends(hits):
    """Lowest and highest code hit; at least two codes must lie between them."""
    used = [k for k, count in enumerate(hits) if count]
    low, high = used[0], used[-1]
    if high - low < 3:
        raise MeasureError(f"the record spans codes {low}..{high} only, too few to measure")
    return low, high


def least_hits(resolution):
    if isinstance(resolution, bool) or not isinstance(resolution, numbers.Real) or not 0 < resolution <= 1:
        raise MeasureError(f"the resolution must be a number of LSB in (0, 1], not {resolution!r}")
    return 1 / resolution


def ramp(codes, resolution=0.05):
    """DNL and INL of a slow ramp, or any input of uniform density across the measured codes.

    DNL[k] = hits[k] / expected - 1, with expected the mean hits of the measured codes, so a missing code reads
    -1. Every measured code must expect at least 1 / resolution hits (20 for 0.05 LSB).
    """
    needed = least_hits(resolution)
    hits = histogram(codes)
    low, high = ends(hits)
    measured = range(low + 1, high)
    expected = sum(hits[k] for k in measured) / len(measured)
    if expected < needed:
        raise MeasureError(f"{expected:.1f} hits a code on average, {needed:.0f} needed for {resolution} LSB")
    return linearity(list(measured), [hits[k] / expected - 1 for k in measured])


def sine(codes, resolution=0.05):
    """DNL and INL of a sine record, through the arcsine density of the sine's own amplitude and offset.

    The record needs whole cycles, or enough unrelated cycles that the phases are spread evenly. The sine may
    overdrive the range or stay inside it, and its lowest and highest codes, which hold its turning points or the
    overdrive, are dropped. Each measured code's width comes from its transition levels, and DNL[k] is that width
    over the mean width, less 1. Where the density is flat across a code this equals hits / expected - 1, and a
    missing code reads -1. That linear form is not used because it takes each code's density at its ideal level
    rather than its real one, and reads a 0.5 LSB bow as 0.28 LSB. Every measured code must expect at least
    1 / resolution hits, which binds at the middle of the sine, where the density is lowest.
    """
    needed = least_hits(resolution)
    hits = histogram(codes)
    low, high = ends(hits)
    total = sum(hits)

    # Amplitude and offset from the record, after the sine-wave histogram test in IEEE Std 1241 ("IEEE Standard
    # for Terminology and Test Methods for Analog-to-Digital Converters", code transition levels by the histogram
    # method) and IEEE Std 1057 ("IEEE Standard for Digitizing Waveform Recorders", histogram test). A sine
    # C + A sin(theta) lies below level x for a fraction 1/2 + asin((x - C) / A) / pi of its phases. A and C are
    # solved so that the transitions out of the lowest and into the highest code sit at their ideal levels
    # (low + 0.5 and high - 0.5 on the rounding transfer), which makes the INL end-point corrected.
    below = math.cos(math.pi * hits[low] / total)
    above = math.cos(math.pi * hits[high] / total)
    amplitude = (high - low - 1) / (below + above)
    offset = low + 0.5 + amplitude * below

    # Transition T[k] into code k from the hits below it: T[k] = C - A cos(pi * cumulative[k - 1] / total).
    transitions = {}
    cumulative = 0
    for k in range(low + 1, high + 1):
        cumulative += hits[k - 1]
        transitions[k] = offset - amplitude * math.cos(math.pi * cumulative / total)

    measured = list(range(low + 1, high))
    centre = min(max(round(offset), low + 1), high - 1)
    fewest = total / math.pi * (arcsine(centre + 0.5, offset, amplitude) - arcsine(centre - 0.5, offset, amplitude))
    if fewest < needed:
        raise MeasureError(f"{fewest:.1f} hits expected at code {centre}, {needed:.0f} needed for {resolution} LSB")

    # The widths average exactly 1 LSB by the choice of A and C; dividing by their mean keeps it end-point.
    widths = [transitions[k + 1] - transitions[k] for k in measured]
    mean = sum(widths) / len(widths)
    result = linearity(measured, [width / mean - 1 for width in widths])
    result.amplitude = amplitude
    result.offset = offset
    return result


def arcsine(level, offset, amplitude):
    return math.asin(min(1.0, max(-1.0, (level - offset) / amplitude)))


def linearity(measured, dnl):
    inl = []
    running = 0.0
    for value in dnl:
        running += value
        inl.append(running)
    dnl_at = worst(dnl)
    inl_at = worst(inl)
    return Linearity(
        codes=measured,
        dnl=dnl,
        inl=inl,
        worst_dnl=dnl[dnl_at],
        worst_dnl_code=measured[dnl_at],
        worst_inl=inl[inl_at],
        worst_inl_code=measured[inl_at],
    )


def worst(values):
    """Index of the value of largest magnitude, whatever its sign (the first one on a tie)."""
    return max(range(len(values)), key=lambda i: abs(values[i]))
