"""SNDR, SFDR, THD and ENOB of a coherently sampled sine, from its codes."""

import cmath
import math
import numbers
from dataclasses import dataclass

from .codes import CODES, MeasureError

LEAST_POINTS = 64
HARMONICS = range(2, 10)


@dataclass
class Spectrum:
    """Powers are one-sided, in LSB^2, so a sine of amplitude a codes has a power of a^2 / 2.

    The harmonic lists hold the 2nd to the 9th in order, each at its bin folded into 0..N/2. Noise is every bin
    from 1 to N/2 that is neither the signal nor a harmonic. THD is in dBc (negative), ENOB is (SNDR - 1.76) / 6.02.
    """

    points: int
    signal_bin: int
    signal_power: float
    harmonic_bins: list
    harmonic_powers: list
    noise_power: float
    sndr_db: float
    sfdr_db: float
    thd_db: float
    enob: float


def fft(values):
    """Discrete Fourier transform X[k] = sum x[n] exp(-2 pi j k n / N), N a power of two (radix 2, in place)."""
    data = [complex(value) for value in values]
    n = len(data)
    if n < 1 or n & (n - 1):
        raise MeasureError(f"an FFT needs a power of two points, not {n}")

    # bit-reversed order
    j = 0
    for i in range(1, n):
        bit = n >> 1
        while j & bit:
            j ^= bit
            bit >>= 1
        j |= bit
        if i < j:
            data[i], data[j] = data[j], data[i]

    # butterflies
    size = 2
    while size <= n:
        half = size // 2
        twiddles = [cmath.exp(-2j * math.pi * k / size) for k in range(half)]
        for start in range(0, n, size):
            for k in range(half):
                top = data[start + k]
                bottom = data[start + k + half] * twiddles[k]
                data[start + k] = top + bottom
                data[start + k + half] = top - bottom
        size *= 2
    return data


def checked(codes):
    """The record as a list of ints. A missing, empty, garbled or out-of-range record fails."""
    if codes is None:
        raise MeasureError("no record of codes")
    if isinstance(codes, (str, bytes)):
        raise MeasureError("the record is text, not a list of codes")
    try:
        record = list(codes)
    except TypeError:
        raise MeasureError(f"the record is not a list of codes: {codes!r}") from None
    if not record:
        raise MeasureError("the record is empty")
    for index, code in enumerate(record):
        if isinstance(code, bool) or not isinstance(code, numbers.Real):
            raise MeasureError(f"code {index} is not a number: {code!r}")
        if not math.isfinite(code) or code != int(code):
            raise MeasureError(f"code {index} is not a whole code: {code!r}")
        if not 0 <= code < CODES:
            raise MeasureError(f"code {index} is not a 10-bit code: {code!r}")
    return [int(code) for code in record]


def coherent_record(codes):
    """A checked record of a power of two codes, at least 64, that are not all equal."""
    record = checked(codes)
    n = len(record)
    if n < LEAST_POINTS:
        raise MeasureError(f"{n} codes, at least {LEAST_POINTS} needed")
    if n & (n - 1):
        raise MeasureError(f"{n} codes is not a power of two")
    if min(record) == max(record):
        raise MeasureError(f"every code is {record[0]}, so the record holds no signal")
    return record


def folded_bin(k, n):
    """Bin k folded into the first Nyquist zone 0..n/2."""
    k %= n
    return n - k if k > n // 2 else k


def analyse(codes, cycles=None):
    """Spectrum of a coherent sine record. `cycles` is the whole number of sine periods M in the record.

    Without `cycles`, the signal is the largest bin other than DC; with it, that largest bin must be M. M must be
    coprime with the record length N and lie between 0 and N/2, so that the record is coherent and every sample
    falls at its own phase. The window is rectangular, which needs no leakage correction for a coherent record.
    """
    record = coherent_record(codes)
    n = len(record)

    if cycles is not None:
        if isinstance(cycles, bool) or not isinstance(cycles, int):
            raise MeasureError(f"the cycle count must be a whole number, not {cycles!r}")
        if not 0 < cycles < n // 2:
            raise MeasureError(f"{cycles} cycles is outside 1..{n // 2 - 1} for {n} points")
        if math.gcd(cycles, n) != 1:
            raise MeasureError(f"{cycles} cycles shares a factor with {n} points, so the record is not coherent")

    # one-sided power per bin
    spectrum = fft(record)
    powers = [abs(spectrum[k]) ** 2 * 2 / n ** 2 for k in range(n // 2 + 1)]
    powers[n // 2] /= 2

    largest = max(range(1, n // 2 + 1), key=powers.__getitem__)
    if cycles is None:
        if math.gcd(largest, n) != 1:
            raise MeasureError(
                f"the largest bin {largest} shares a factor with {n} points, so the record is not coherent")
        cycles = largest
    elif largest != cycles:
        raise MeasureError(f"the largest bin is {largest}, not the {cycles} cycles given")

    # Coprime M keeps harmonics 2..9 apart from each other, from DC and from the signal for any N >= 64.
    signal = powers[cycles]
    harmonic_bins = [folded_bin(h * cycles, n) for h in HARMONICS]
    harmonic_powers = [powers[k] for k in harmonic_bins]
    distortion = sum(harmonic_powers)
    noise = sum(powers[1:]) - signal - distortion
    noise = max(noise, 0.0)
    spur = max(powers[k] for k in range(1, n // 2 + 1) if k != cycles)

    sndr = decibels(signal, noise + distortion)
    return Spectrum(
        points=n,
        signal_bin=cycles,
        signal_power=signal,
        harmonic_bins=harmonic_bins,
        harmonic_powers=harmonic_powers,
        noise_power=noise,
        sndr_db=sndr,
        sfdr_db=decibels(signal, spur),
        thd_db=-decibels(signal, distortion),
        enob=(sndr - 10 * math.log10(1.5)) / (20 * math.log10(2)),
    )


def decibels(power, reference):
    if reference <= 0:
        return math.inf
    return 10 * math.log10(power / reference)
