"""Pendith model fits"""

import math

import numpy as np


class FitError(Exception):
    pass


def _points(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError("the fit needs two columns of equal length")
    if len(x) < least:
        raise FitError(f"the fit needs at least {least} points, it has {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("a fit point is not finite")
    if len(np.unique(x)) < least:
        raise FitError(f"the fit needs {least} distinct abscissae")
    return x, y


def polynomial(x, y, order):
    """Least-squares coefficients c0, c1, ... of y = c0 + c1 x + c2 x^2 ..., and the largest residual."""
    x, y = _points(x, y, order + 1)

    # Scale the abscissa, so the matrix stays well conditioned for currents in amperes
    scale = np.max(np.abs(x))
    matrix = np.vander(x / scale, order + 1, increasing=True)
    scaled, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    coefficients = scaled / scale ** np.arange(order + 1)
    residual = y - np.polyval(coefficients[::-1], x)
    return coefficients, float(np.max(np.abs(residual)))


def low_pass(frequency, response):
    """Gain, f0 and Q of H = G / (1 - (f / f0)^2 + j f / (f0 Q)) fitted to a complex response."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or len(frequency) < 3:
        raise FitError("the low-pass fit needs at least 3 complex points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError("a response point is not finite")
    if np.any(response == 0) or np.any(frequency <= 0):
        raise FitError("a response point is zero or at a frequency that is not positive")

    # Fit 1 / H = a0 + a1 s + a2 s^2, which is linear in the coefficients.
    # Each row is weighted by |H|, so the fit minimises the relative error of H itself.
    omega = 2 * math.pi * frequency
    inverse = 1 / response
    weight = np.abs(response)
    rows = np.concatenate([np.column_stack([np.ones_like(omega), np.zeros_like(omega), -omega**2]) * weight[:, None],
                           np.column_stack([np.zeros_like(omega), omega, np.zeros_like(omega)]) * weight[:, None]])
    values = np.concatenate([inverse.real * weight, inverse.imag * weight])
    scale = np.array([1, 1 / omega.max(), 1 / omega.max() ** 2])
    scaled, *_ = np.linalg.lstsq(rows * scale, values, rcond=None)
    a0, a1, a2 = scaled * scale
    if not (a0 > 0 and a1 > 0 and a2 > 0):
        raise FitError(f"the response is no second-order low pass (1/H = {a0:.4g} + {a1:.4g} s + {a2:.4g} s^2)")
    gain = 1 / a0
    f0 = math.sqrt(a0 / a2) / (2 * math.pi)
    q = a0 / (a1 * 2 * math.pi * f0)
    error = np.abs(analog_response(frequency, gain, f0, q) / response - 1)
    return gain, f0, q, float(np.max(error))


def analog_response(frequency, gain, f0, q):
    ratio = np.asarray(frequency, dtype=float) / f0
    return gain / (1 - ratio**2 + 1j * ratio / q)


def _expm(matrix):
    # Square a Taylor series of the scaled matrix, enough for the small 2 x 2 state matrices here
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def step_invariant(f0, q, clock):
    """Coefficients b1, b2, a1, a2 of the zero-order-hold equivalent of w0^2 / (s^2 + s w0 / Q + w0^2) at the clock.

    The discrete filter is y[n] = b1 u[n-1] + b2 u[n-2] - a1 y[n-1] - a2 y[n-2].
    """
    if not (f0 > 0 and q > 0 and clock > 0):
        raise FitError(f"no discrete filter for f0 {f0:.4g} Hz, Q {q:.4g} and clock {clock:.4g} Hz")
    omega = 2 * math.pi * f0
    period = 1 / clock

    # Discretise x' = A x + B u, y = x1, with x2 = x1' / w0, which keeps A near w0 in size
    state = omega * np.array([[0.0, 1.0], [-1.0, -1.0 / q]])
    drive = np.array([0.0, omega])
    transition = _expm(state * period)
    hold = np.linalg.solve(state, (transition - np.eye(2)) @ drive)

    # Read the transfer C adj(zI - Phi) Gamma / det(zI - Phi)
    a1 = -np.trace(transition)
    a2 = np.linalg.det(transition)
    b1 = hold[0]
    b2 = transition[0, 1] * hold[1] - transition[1, 1] * hold[0]
    return float(b1), float(b2), float(a1), float(a2)


def discrete_response(coefficients, inputs, start=0.0):
    """Run the discrete filter over a sequence, from rest at the level start."""
    b1, b2, a1, a2 = coefficients
    u1 = u2 = y1 = y2 = start
    outputs = []
    for value in inputs:
        y = b1 * u1 + b2 * u2 - a1 * y1 - a2 * y2
        outputs.append(y)
        u2, u1 = u1, value
        y2, y1 = y1, y
    return np.array(outputs)
