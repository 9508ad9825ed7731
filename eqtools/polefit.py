# ---------------------------------------------------------------------------
# polefit.py   Pole, zero and delay fit of a frequency response
# ---------------------------------------------------------------------------
"""f0 and Q of the biquad from its whole response rather than from one phase point.

The model is H(s) = (b2 s^2 + b1 s + b0) / (s^2 + a1 s + a0) * exp(-s tau) with real coefficients. For a
trial tau the delay is taken off the response and the rest is a linear least-squares problem in the five
coefficients (Levy), refined by Sanathanan-Koerner iterations, which weight each point by the last
denominator so that the error minimized is that of H itself. Every point is also weighted by 1/|H|, so the
error is relative and a response of small DC gain (high boost codes) is fitted as well as a flat one. tau is
found by a scan of the residual over a grid and a golden-section search around its least value.
"""

import math
from typing import NamedTuple

import numpy as np

# Band and fewest points in it. Six unknowns need three complex points, and the rest give the
# residual bound its meaning.
BAND_HZ    = (3e6, 100e6)
MIN_POINTS = 20

# Bound on the rms relative error of the fit over the band. 1 % is 0.09 dB of magnitude or 0.57 deg of
# phase, the phase that a 0.7 % shift of f0 makes at f0 for Q = 0.707. A response that misses the model
# by more than that can't be trusted to give f0 within about 1 %.
MAX_RESIDUAL = 0.01

# Delay search range and grid. A search that ends on a bound has found no minimum and is refused.
DELAY_RANGE_S = (-2e-9, 5e-9)
DELAY_GRID_S  = 0.1e-9
DELAY_TOL_S   = 1e-14

SK_ITERATIONS = 40
SK_TOLERANCE  = 1e-10


class PoleFit(NamedTuple):
    f0: float
    q: float
    zeros: tuple
    delay: float
    residual: float
    numerator: tuple
    denominator: tuple


class NotBiquadError(ValueError):
    """A well-formed record whose response is not a stable biquad with a delay."""


# ---------------------------------------------------------------------------
# Record checks
# ---------------------------------------------------------------------------

def band_points(frequencies, response, band=BAND_HZ):
    """The points of a record inside band, after the checks that refuse a garbled record."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != response.shape:
        raise ValueError("frequencies and response must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(response))):
        raise ValueError("the record holds a NaN or an infinite value")
    if len(frequencies) < MIN_POINTS:
        raise ValueError(f"{len(frequencies)} points, fewer than {MIN_POINTS}")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("the frequencies do not increase")

    # ngspice's sweep can land a rounding error short of its end frequencies
    low, high = band
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise ValueError(f"the record runs from {frequencies[0] / 1e6:.4g} to {frequencies[-1] / 1e6:.4g} MHz "
                         f"and does not span {low / 1e6:g} to {high / 1e6:g} MHz")
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < MIN_POINTS:
        raise ValueError(f"{np.count_nonzero(inside)} points in the band, fewer than {MIN_POINTS}")
    if np.any(np.abs(response[inside]) == 0):
        raise ValueError("the response is zero at a point of the band")
    return frequencies[inside], response[inside]


# ---------------------------------------------------------------------------
# Fit at one delay
# ---------------------------------------------------------------------------

def _fit_at_delay(x, response, delay, zeros=2):
    """Coefficients (a1, a0, b2, b1, b0) in normalized s and the rms relative error, for one delay.

    x is s over the reference frequency in rad/s and delay is tau times it. With zeros = 0 the
    numerator is the constant b0 alone, and b2 and b1 are returned as 0.
    """
    target = response * np.exp(x * delay)
    weight = 1.0 / np.abs(target)
    theta = None
    numerator = [-x ** 2, -x, -np.ones_like(x)] if zeros == 2 else [-np.ones_like(x)]
    for _ in range(SK_ITERATIONS):
        columns = np.column_stack([target * x, target, *numerator]) * weight[:, None]
        right = -target * x ** 2 * weight
        matrix = np.vstack([columns.real, columns.imag])
        solution = np.linalg.lstsq(matrix, np.concatenate([right.real, right.imag]), rcond=None)[0]
        converged = theta is not None and np.max(np.abs(solution - theta)) <= SK_TOLERANCE * np.max(np.abs(solution))
        theta = solution
        if converged:
            break
        denominator = x ** 2 + theta[0] * x + theta[1]
        if np.any(denominator == 0):
            break
        weight = 1.0 / np.abs(target * denominator)

    if zeros == 0:
        theta = np.array([theta[0], theta[1], 0.0, 0.0, theta[2]])
    a1, a0, b2, b1, b0 = theta
    model = (b2 * x ** 2 + b1 * x + b0) / (x ** 2 + a1 * x + a0)
    residual = math.sqrt(np.mean(np.abs(model / target - 1) ** 2))
    return theta, residual if math.isfinite(residual) else math.inf


def _golden_minimum(cost, low, high):
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    cost_left, cost_right = cost(left), cost(right)
    while high - low > DELAY_TOL_S:
        if cost_left <= cost_right:
            high, right, cost_right = right, left, cost_left
            left = high - ratio * (high - low)
            cost_left = cost(left)
        else:
            low, left, cost_left = left, right, cost_right
            right = low + ratio * (high - low)
            cost_right = cost(right)
    return (low + high) / 2


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def fit(frequencies, response, band=BAND_HZ, zeros=2):
    """Two poles, two zeros (or none, with zeros = 0) and a delay fitted to a complex response over band.

    Returns f0 = sqrt(a0) / 2 pi in Hz, Q = sqrt(a0) / a1, the zeros in Hz (s / 2 pi), the delay in s, the
    rms relative error, and the coefficients in s. A garbled record raises ValueError, and a response
    whose poles are not a complex pair in the left half plane, whose delay search ends on a bound or
    whose error exceeds MAX_RESIDUAL raises NotBiquadError.
    """
    if zeros not in (0, 2):
        raise ValueError(f"the fit takes 0 or 2 zeros, not {zeros}")
    frequencies, response = band_points(frequencies, response, band)

    # normalized to the band's centre for a well-conditioned matrix
    reference = 2 * math.pi * math.sqrt(band[0] * band[1])
    x = 1j * 2 * math.pi * frequencies / reference

    # delay scan, then golden section around the best grid point
    grid = np.arange(DELAY_RANGE_S[0], DELAY_RANGE_S[1] + DELAY_GRID_S / 2, DELAY_GRID_S)
    costs = [_fit_at_delay(x, response, delay * reference, zeros)[1] for delay in grid]
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]):
        raise NotBiquadError("no delay in the search range gives a finite fit")
    if best in (0, len(grid) - 1):
        raise NotBiquadError(f"the delay search ended on its bound of {grid[best] * 1e9:.2f} ns")
    delay = _golden_minimum(lambda tau: _fit_at_delay(x, response, tau * reference, zeros)[1],
                            grid[best - 1], grid[best + 1])
    theta, residual = _fit_at_delay(x, response, delay * reference, zeros)

    # back to s in rad/s
    a1, a0, b2, b1, b0 = theta
    a1, a0, b1, b0 = a1 * reference, a0 * reference ** 2, b1 * reference, b0 * reference ** 2
    if not (a1 > 0 and a0 > 0 and a1 ** 2 < 4 * a0):
        poles = np.roots([1.0, a1, a0]) / (2 * math.pi)
        raise NotBiquadError("the poles are not a complex pair in the left half plane: "
                             + ", ".join(f"{pole / 1e6:.4g} MHz" for pole in poles))
    if residual > MAX_RESIDUAL:
        raise NotBiquadError(f"the fit misses the response by {100 * residual:.2f} % rms, "
                             f"more than {100 * MAX_RESIDUAL:g} %")

    found = tuple(complex(zero) / (2 * math.pi) for zero in np.roots([b2, b1, b0])) if zeros else ()
    return PoleFit(f0=math.sqrt(a0) / (2 * math.pi), q=math.sqrt(a0) / a1, zeros=found, delay=delay,
                   residual=residual, numerator=(b2, b1, b0), denominator=(1.0, a1, a0))
