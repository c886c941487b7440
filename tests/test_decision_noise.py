"""The noise at the latch's decision: a one-pole response and a synthetic spectrum with known answers, the factor of
2 and the edges' order, and inputs that must fail."""

import math

import pytest

from measure import decision_noise
from measure.codes import MeasureError

TAU = 6e-9
A = 20.0
RELEASE = 10e-9


def one_pole(stop, steps=4000):
    # samples on an uneven grid, denser after the release, as a transient's time points are
    times = [RELEASE - 2e-9 + (stop - RELEASE + 2e-9) * (k / steps) ** 1.5 for k in range(steps + 1)]
    gains = [A * (1 - math.exp(-(t - RELEASE) / TAU)) if t > RELEASE else 0.0 for t in times]
    return decision_noise.Response(times, gains)


def coth(x):
    return math.cosh(x) / math.sinh(x)


@pytest.mark.parametrize("window", [0.5 * TAU, 2 * TAU, 6 * TAU])
def test_one_pole_matches_coth(window):
    # S/2 x int h^2 / g^2 = S/(4 tau) coth(t / (2 tau)) for g = A (1 - exp(-t/tau)); 1 % catches a factor of 2
    # and coth against tanh at every window
    edge = RELEASE + window
    response = one_pole(edge + 1e-9)
    density = (40e-9) ** 2
    gain = decision_noise.gain_at(response, edge)
    h2 = decision_noise.h2_integral(response, RELEASE, edge)
    noise = decision_noise.noise_at_decision(density, 0.0, h2, gain, 0.0)
    expected = math.sqrt(density / (4 * TAU) * coth(window / (2 * TAU)))
    assert gain == pytest.approx(A * (1 - math.exp(-window / TAU)), rel=1e-4)
    assert noise == pytest.approx(expected, rel=0.01)


def test_the_equation_does_not_see_the_gains_scale_and_halves_the_two_sided_density():
    edge = RELEASE + 3 * TAU
    small = one_pole(edge)
    large = decision_noise.Response(small.times, [3 * g for g in small.gains])
    h2_small = decision_noise.h2_integral(small, RELEASE, edge)
    h2_large = decision_noise.h2_integral(large, RELEASE, edge)
    assert h2_large == pytest.approx(9 * h2_small, rel=1e-9)
    a = decision_noise.noise_at_decision(1e-15, 0.0, h2_small, decision_noise.gain_at(small, edge), 0.0)
    b = decision_noise.noise_at_decision(1e-15, 0.0, h2_large, decision_noise.gain_at(large, edge), 0.0)
    assert a == pytest.approx(b, rel=1e-9)
    # settled, a one-pole amplifier's noise power is S x its noise bandwidth 1/(4 tau)
    settled = one_pole(RELEASE + 40 * TAU, steps=20000)
    h2 = decision_noise.h2_integral(settled, RELEASE, RELEASE + 40 * TAU)
    power = decision_noise.noise_at_decision(1e-15, 0.0, h2, A, 0.0) ** 2
    assert power == pytest.approx(1e-15 / (4 * TAU), rel=0.01)


def test_flicker_and_latch_add_in_power():
    noise = decision_noise.noise_at_decision(0.0, (30e-6) ** 2, 1.0, 20.0, 800e-6)
    assert noise == pytest.approx(50e-6, rel=1e-9)       # 30 and 800/20 = 40 uV


def test_release_after_edge_or_outside_the_response_fails():
    response = one_pole(RELEASE + 20e-9)
    with pytest.raises(MeasureError, match="not after"):
        decision_noise.h2_integral(response, RELEASE + 10e-9, RELEASE + 5e-9)
    with pytest.raises(MeasureError, match="outside"):
        decision_noise.h2_integral(response, RELEASE, RELEASE + 30e-9)
    with pytest.raises(MeasureError, match="outside"):
        decision_noise.gain_at(response, 0.0)


def test_a_gain_of_the_wrong_sign_or_a_negative_density_fails():
    with pytest.raises(MeasureError, match="sign"):
        decision_noise.noise_at_decision(1e-15, 0.0, 1e10, -18.0, 0.0)
    with pytest.raises(MeasureError, match="density"):
        decision_noise.noise_at_decision(-1e-15, 0.0, 1e10, 18.0, 0.0)


def wrdata(times, gains):
    return "".join(f" {t:.10e}  {g:.10e} \n" for t, g in zip(times, gains))


def test_response_file_round_trip_and_bad_files():
    response = one_pole(RELEASE + 20e-9, steps=50)
    read = decision_noise.read_response(wrdata(response.times, response.gains))
    assert read.times == pytest.approx(response.times) and read.gains == pytest.approx(response.gains, abs=1e-9)
    lines = wrdata(response.times, response.gains).splitlines()
    with pytest.raises(MeasureError, match="not two numbers"):
        decision_noise.read_response("\n".join(lines[:5] + [" 1.0e-08  nan-ish"] + lines[6:]))
    with pytest.raises(MeasureError, match="columns"):
        decision_noise.read_response("\n".join(lines[:5] + [" 1.0e-08 2.0 3.0"] + lines[6:]))
    with pytest.raises(MeasureError, match="backwards"):
        decision_noise.read_response("\n".join(lines[:5] + [lines[7], lines[6]] + lines[8:]))
    with pytest.raises(MeasureError, match="points"):
        decision_noise.read_response("\n".join(lines[:4]))
    with pytest.raises(MeasureError, match="points"):
        decision_noise.read_response("")


POLE_HZ = 30e6
FLOOR = 35e-9
CORNER_K = (500e-9) ** 2 * 1e3       # 500 nV/rtHz at 1 kHz


def spectrum(rising=0.0):
    # white floor, 1/f below it and, with rising, a density that grows above 10 MHz (a later stage's noise)
    freqs = [100 * 10 ** (k / 20) for k in range(161)]
    inputs = [math.sqrt(FLOOR ** 2 + CORNER_K / f + rising * FLOOR ** 2 * (f / 10e6) ** 2) for f in freqs]
    gains = [A / math.sqrt(1 + (f / POLE_HZ) ** 2) for f in freqs]
    return freqs, inputs, [v * g for v, g in zip(inputs, gains)]


def test_spectrum_split_known_answer():
    freqs, inputs, outputs = spectrum()
    split = decision_noise.split_spectrum(freqs, inputs, outputs, 244.0, 7e6)
    # the floor is taken at the least density, where 1/f still adds a little; K ln(7 MHz / 244 Hz) less that
    assert split.flicker == pytest.approx(CORNER_K * math.log(7e6 / 244.0), rel=0.03)
    assert math.sqrt(split.white) == pytest.approx(FLOOR, rel=0.01)
    # settled white power at the output: S x A^2 x pi/2 x pole
    assert split.settled == pytest.approx(split.white * A ** 2 * math.pi / 2 * POLE_HZ, rel=0.02)


def test_a_later_stages_rising_noise_counts_as_white_with_the_gains_weight():
    plain = decision_noise.split_spectrum(*spectrum(), 244.0, 7e6)
    rising = decision_noise.split_spectrum(*spectrum(rising=1.0), 244.0, 7e6)
    assert rising.white > 1.2 * plain.white
    assert rising.flicker <= plain.flicker


def test_white_and_flicker_together_are_the_whole_output_noise():
    # the floor lies near 2 MHz here, below the band's end, so nothing is lost or counted twice
    freqs, inputs, outputs = spectrum(rising=1.0)
    split = decision_noise.split_spectrum(freqs, inputs, outputs, 244.0, 7e6)
    total = decision_noise._integral(freqs, [v * v for v in outputs], 244.0, freqs[-1])
    assert split.settled + A ** 2 * split.flicker == pytest.approx(total, rel=0.01)


def test_a_narrower_band_takes_less_flicker():
    freqs, inputs, outputs = spectrum()
    wide = decision_noise.split_spectrum(freqs, inputs, outputs, 244.0, 7e6)
    narrow = decision_noise.split_spectrum(freqs, inputs, outputs, 1e3, 1e6)
    assert narrow.flicker == pytest.approx(CORNER_K * math.log(1e3), rel=0.03)
    assert narrow.flicker < wide.flicker


def test_bad_spectra_fail():
    freqs, inputs, outputs = spectrum()
    text = "".join(f" {f:.8e} {i:.8e} {f:.8e} {o:.8e}\n" for f, i, o in zip(freqs, inputs, outputs))
    assert decision_noise.read_spectrum(text)[0] == pytest.approx(freqs)
    lines = text.splitlines()
    with pytest.raises(MeasureError, match="four numbers"):
        decision_noise.read_spectrum("\n".join(lines[:3] + [" 1e3 x 1e3 1e-6"] + lines[4:]))
    with pytest.raises(MeasureError, match="does not rise"):
        decision_noise.read_spectrum("\n".join(lines[:3] + [lines[5], lines[4]] + lines[6:]))
    with pytest.raises(MeasureError, match="points"):
        decision_noise.read_spectrum("")
    with pytest.raises(MeasureError, match="band"):
        decision_noise.split_spectrum(freqs, inputs, outputs, 10.0, 7e6)
    with pytest.raises(MeasureError, match="band"):
        decision_noise.split_spectrum(freqs[:60], inputs[:60], outputs[:60], 244.0, 7e6)
