"""Fit the S-curve of a latch's decisions, the fraction of ones against the input, to a Gaussian CDF (probit).

A deck prints, for each input level k, `vid_k = VOLTS`, `ones_k = N` and `count_k = N`. The fit is the maximum
likelihood one of P(one) = Phi((vid - trip) / sigma), and its uncertainties come from the Fisher information.
"""

import math
from collections import namedtuple

from .codes import MeasureError, read

Fit = namedtuple("Fit", "trip sigma trip_sd sigma_sd")

MAX_ITERATIONS = 100


def levels(text):
    """Lists of input, ones and decisions, in order of input; every level must have all three, and sane counts."""
    values = read(text, ("vid", "ones", "count"))
    vids, ones, counts = values["vid"], values["ones"], values["count"]
    if set(vids) != set(ones) or set(vids) != set(counts):
        missing = sorted((set(vids) | set(ones) | set(counts)) - (set(vids) & set(ones) & set(counts)))
        raise MeasureError(f"vid, ones and count are not printed for the same levels: {missing} lack one")
    order = sorted(vids, key=lambda k: vids[k])
    return [vids[k] for k in order], [ones[k] for k in order], [counts[k] for k in order]


def phi(z):
    return math.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)


def cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def check(vids, ones, counts):
    if len(vids) < 3:
        raise MeasureError(f"{len(vids)} levels, at least 3 needed")
    if len(set(vids)) != len(vids):
        raise MeasureError("two levels have the same input")
    for vid, k, n in zip(vids, ones, counts):
        if n != int(n) or n < 1:
            raise MeasureError(f"the count at {vid:g} V is not a positive whole number: {n!r}")
        if k != int(k) or not 0 <= k <= n:
            raise MeasureError(f"the ones at {vid:g} V are not a whole number from 0 to {n:g}: {k!r}")
    mixed = sum(1 for k, n in zip(ones, counts) if 0 < k < n)
    if mixed < 2:
        raise MeasureError(f"{mixed} levels lie between all zeros and all ones, at least 2 needed: the levels are "
                           "too far apart for the noise")


def fit(vids, ones, counts):
    """Maximum-likelihood trip and sigma of P(one) = Phi((vid - trip) / sigma), with their standard deviations.

    The fit runs on eta = a + b x, with x the input centred and scaled to the levels' spread, where the likelihood
    is concave, so Fisher scoring with step halving converges from a = b = 0.
    """
    check(vids, ones, counts)
    centre = sum(vids) / len(vids)
    scale = max(abs(v - centre) for v in vids)
    xs = [(v - centre) / scale for v in vids]

    def loglike(a, b):
        total = 0.0
        for x, k, n in zip(xs, ones, counts):
            p = cdf(a + b * x)
            q = cdf(-(a + b * x))
            if (k > 0 and p == 0) or (k < n and q == 0):
                return -math.inf
            total += (k * math.log(p) if k else 0) + ((n - k) * math.log(q) if k < n else 0)
        return total

    def information(a, b):
        gradient, matrix = [0.0, 0.0], [[0.0, 0.0], [0.0, 0.0]]
        for x, k, n in zip(xs, ones, counts):
            eta = a + b * x
            p, q, density = cdf(eta), cdf(-eta), phi(eta)
            score = k * density / p - (n - k) * density / q
            weight = n * density * density / (p * q)
            for i, u in enumerate((1.0, x)):
                gradient[i] += score * u
                for j, w in enumerate((1.0, x)):
                    matrix[i][j] += weight * u * w
        return gradient, matrix

    a = b = 0.0
    current = loglike(a, b)
    for _ in range(MAX_ITERATIONS):
        gradient, matrix = information(a, b)
        det = matrix[0][0] * matrix[1][1] - matrix[0][1] ** 2
        da = (matrix[1][1] * gradient[0] - matrix[0][1] * gradient[1]) / det
        db = (matrix[0][0] * gradient[1] - matrix[0][1] * gradient[0]) / det
        step = 1.0
        while loglike(a + step * da, b + step * db) < current and step > 1e-6:
            step /= 2
        a, b = a + step * da, b + step * db
        current = loglike(a, b)
        if abs(step * da) < 1e-10 and abs(step * db) < 1e-10:
            break
    else:
        raise MeasureError(f"the probit fit did not converge in {MAX_ITERATIONS} steps")
    if b <= 0:
        raise MeasureError("the fraction of ones falls as the input rises: the input or the outputs are swapped")

    _, matrix = information(a, b)
    det = matrix[0][0] * matrix[1][1] - matrix[0][1] ** 2
    var_a, var_b, cov = matrix[1][1] / det, matrix[0][0] / det, -matrix[0][1] / det
    trip = centre - a / b * scale
    if not min(vids) <= trip <= max(vids):
        raise MeasureError(f"the trip, {trip:g} V, lies outside the levels")
    sigma = scale / b
    trip_sd = scale * math.sqrt(max(var_a / b ** 2 + a * a * var_b / b ** 4 - 2 * a * cov / b ** 3, 0.0))
    sigma_sd = scale * math.sqrt(var_b) / b ** 2
    return Fit(trip, sigma, trip_sd, sigma_sd)


def figures(text):
    """noise_uv and trip_uv, with their standard deviations, from a deck's log."""
    result = fit(*levels(text))
    return {
        "noise_uv": result.sigma * 1e6,
        "noise_sd_uv": result.sigma_sd * 1e6,
        "trip_uv": result.trip * 1e6,
        "trip_sd_uv": result.trip_sd * 1e6,
    }
