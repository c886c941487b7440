"""The comparator's noise at the latch's decision, from the preamp's step response and its .noise spectrum.

The preamp is linear and the equaliser resets it, so with g(t) its gain a time t after the release and h = dg/dt,
a white input density S (one-sided, V^2/Hz) gives at the latch's edge t_d the input-referred noise power
S/2 x integral of h^2 from the release to t_d, over g(t_d)^2. The flicker part is added as its integral over the
band the deck names, and the latch's decision noise as its sigma over g(t_d).
"""

import bisect
import math
from collections import namedtuple

from .codes import MeasureError

Response = namedtuple("Response", "times gains")
Spectrum = namedtuple("Spectrum", "white flicker settled floor_hz")

LEAST_POINTS = 10


def read_response(text, source="response"):
    """g(t) from the two columns (time in s, gain) that ngspice's wrdata writes; a garbled or short file fails."""
    times, gains = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{source}: line {number} has {len(words)} columns, 2 expected")
        try:
            t, g = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"{source}: line {number} is not two numbers: {line.strip()!r}") from None
        if not (math.isfinite(t) and math.isfinite(g)):
            raise MeasureError(f"{source}: line {number} is not finite")
        if times and t < times[-1]:
            raise MeasureError(f"{source}: time runs backwards at line {number}")
        times.append(t)
        gains.append(g)
    if len(times) < LEAST_POINTS:
        raise MeasureError(f"{source}: {len(times)} points, at least {LEAST_POINTS} needed")
    return Response(times, gains)


def _inside(response, t, what):
    if not response.times[0] <= t <= response.times[-1]:
        raise MeasureError(f"the {what} ({t:g} s) lies outside the response ({response.times[0]:g} to "
                           f"{response.times[-1]:g} s)")


def gain_at(response, t):
    """g(t), linear between the samples."""
    _inside(response, t, "time")
    times, gains = response.times, response.gains
    k = min(max(bisect.bisect_right(times, t) - 1, 0), len(times) - 2)
    while k > 0 and times[k + 1] == times[k]:
        k -= 1
    if times[k + 1] == times[k]:
        return gains[k]
    return gains[k] + (t - times[k]) / (times[k + 1] - times[k]) * (gains[k + 1] - gains[k])


def h2_integral(response, start, stop):
    """Integral of (dg/dt)^2 from start to stop (V^2/V^2/s), g taken as linear between the samples."""
    _inside(response, start, "release")
    _inside(response, stop, "latch's edge")
    if stop <= start:
        raise MeasureError(f"the latch's edge ({stop:g} s) is not after the release ({start:g} s)")
    total = 0.0
    times, gains = response.times, response.gains
    for k in range(len(times) - 1):
        t0, t1 = times[k], times[k + 1]
        overlap = min(t1, stop) - max(t0, start)
        if overlap <= 0:
            continue
        slope = (gains[k + 1] - gains[k]) / (t1 - t0)
        total += slope * slope * overlap
    return total


def read_spectrum(text, source="spectrum"):
    """Frequency, input-referred and output density (V/rtHz) from wrdata's four columns (f, in, f, out)."""
    freqs, inputs, outputs = [], [], []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise MeasureError(f"{source}: line {number} has {len(words)} columns, 4 expected")
        try:
            f, vin, f2, vout = (float(w) for w in words)
        except ValueError:
            raise MeasureError(f"{source}: line {number} is not four numbers: {line.strip()!r}") from None
        if f != f2 or not all(math.isfinite(x) for x in (f, vin, vout)) or f <= 0 or vin <= 0 or vout < 0:
            raise MeasureError(f"{source}: line {number} is not a frequency with two densities")
        if freqs and f <= freqs[-1]:
            raise MeasureError(f"{source}: frequency does not rise at line {number}")
        freqs.append(f)
        inputs.append(vin)
        outputs.append(vout)
    if len(freqs) < LEAST_POINTS:
        raise MeasureError(f"{source}: {len(freqs)} points, at least {LEAST_POINTS} needed")
    return freqs, inputs, outputs


def _power_law(f0, f1, y0, y1):
    """Integral from f0 to f1 of y, taken as a power of f through both ends (exact for white, 1/f and poles)."""
    if y0 <= 0 or y1 <= 0:
        return 0.5 * (y0 + y1) * (f1 - f0)
    ratio = f1 / f0
    p = math.log(y1 / y0) / math.log(ratio)
    if abs(p + 1) < 1e-9:
        return y0 * f0 * math.log(ratio)
    return y0 * f0 * (ratio ** (p + 1) - 1) / (p + 1)


def _between(f0, f1, y0, y1, f):
    """y at f on the power law through both ends, or on the straight line where an end is zero."""
    if y0 > 0 and y1 > 0:
        return y0 * (y1 / y0) ** (math.log(f / f0) / math.log(f1 / f0))
    return y0 + (y1 - y0) * (f - f0) / (f1 - f0)


def _integral(freqs, values, low, high):
    """Integral of values over frequency from low to high."""
    total = 0.0
    for k in range(len(freqs) - 1):
        f0, f1, y0, y1 = freqs[k], freqs[k + 1], values[k], values[k + 1]
        a, b = max(f0, low), min(f1, high)
        if b > a:
            total += _power_law(a, b, _between(f0, f1, y0, y1, a), _between(f0, f1, y0, y1, b))
    return total


def split_spectrum(freqs, inputs, outputs, low, high):
    """The white density S and the flicker power of an amplifier's noise spectrum.

    The white floor is the least input-referred density at or above low. Below the frequency of that floor the
    excess over it is flicker, integrated from low to the lower of high and the floor's frequency (V^2). S is the
    input density with that excess taken out, averaged with the weight |H|^2 = (out / in)^2 over the whole
    spectrum, so that S/2 x integral of h^2 over g^2 gives the .noise figure's white part once the amplifier has
    settled (V^2/Hz). That white part, at the output (V^2), is returned as settled.
    """
    if not freqs[0] <= low < high <= freqs[-1]:
        raise MeasureError(f"the flicker band {low:g} to {high:g} Hz does not lie within the spectrum "
                           f"({freqs[0]:g} to {freqs[-1]:g} Hz)")
    density = [v * v for v in inputs]
    candidates = [k for k, f in enumerate(freqs) if f >= low]
    floor_index = min(candidates, key=lambda k: density[k])
    floor, floor_hz = density[floor_index], freqs[floor_index]
    excess = [max(d - floor, 0.0) if f < floor_hz else 0.0 for f, d in zip(freqs, density)]
    flicker = _integral(freqs, excess, low, min(high, floor_hz)) if low < min(high, floor_hz) else 0.0
    gain2 = [(o / i) ** 2 for o, i in zip(outputs, inputs)]
    white = [(d - e) * g2 for d, e, g2 in zip(density, excess, gain2)]
    weight = _integral(freqs, gain2, freqs[0], freqs[-1])
    if weight <= 0:
        raise MeasureError("the spectrum's gain is zero")
    settled = _integral(freqs, white, freqs[0], freqs[-1])
    return Spectrum(settled / weight, flicker, settled, floor_hz)


def noise_at_decision(white, flicker, h2, gain, latch_sigma):
    """Input-referred rms noise at the latch's edge: sqrt(S/2 x int h^2 / g^2 + flicker + (latch sigma / g)^2)."""
    for name, value in (("white density", white), ("flicker power", flicker), ("h^2 integral", h2),
                        ("latch sigma", latch_sigma)):
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"the {name} is {value!r}")
    if not math.isfinite(gain) or gain <= 0:
        raise MeasureError(f"the gain at the latch's edge is {gain!r}: the preamp's output or its sign is wrong")
    return math.sqrt(white / 2 * h2 / gain ** 2 + flicker + (latch_sigma / gain) ** 2)
