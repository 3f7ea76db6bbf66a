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


def hold_equivalent(f0, q, clock):
    """Transition and hold of the zero-order-hold equivalent of w0^2 / (s^2 + s w0 / Q + w0^2) at the clock.

    The state is the output y and its slope over w0, and x[n] = transition x[n-1] + hold u[n-1].
    """
    if not (f0 > 0 and q > 0 and clock > 0):
        raise FitError(f"no discrete filter for f0 {f0:.4g} Hz, Q {q:.4g} and clock {clock:.4g} Hz")
    omega = 2 * math.pi * f0
    period = 1 / clock

    # Scale the slope by w0, which keeps the state matrix near w0 in size
    state = omega * np.array([[0.0, 1.0], [-1.0, -1.0 / q]])
    drive = np.array([0.0, omega])
    transition = _expm(state * period)
    hold = np.linalg.solve(state, (transition - np.eye(2)) @ drive)
    return transition, hold


def discrete_response(transition, hold, inputs, start=0.0):
    """Output and slope over w0 of the discrete filter over a sequence, from rest at the level start."""
    state = np.array([start, 0.0])
    states = []
    for value in inputs:
        states.append(state)
        state = transition @ state + hold * value
    return np.array(states)


def phasors(samples, count):
    """Complex amplitudes of harmonics 1 to count of one whole period, so a cos(k t + p) gives a e^(jp)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 * count + 2:
        raise FitError(f"{len(samples)} samples can't carry {count} harmonics")
    if not np.all(np.isfinite(samples)):
        raise FitError("a sample is not finite")
    return np.fft.rfft(samples)[1:count + 1] / len(samples) * 2


def buffer_terms(fundamental, second, third):
    """Coefficients of the buffer's dynamic distortion from its complex harmonics on a sine.

    With x the output's distance from its centre and s its slope over the tone's angular
    frequency, the terms xs x s + ss s^2 + xss x s^2 + sss s^3 put c2 F^2 on the second
    harmonic and c3 F^3 on the third, where c2 = (-ss + j xs) / 2 and c3 = -(xss + j sss) / 4.
    """
    if not (np.isfinite(fundamental) and abs(fundamental) > 0):
        raise FitError("the buffer's tone has no fundamental")
    if not (np.isfinite(second) and np.isfinite(third)):
        raise FitError("a harmonic of the buffer's tone is not finite")
    second_ratio = second / fundamental**2
    third_ratio = third / fundamental**3
    return {"xs": 2 * second_ratio.imag, "ss": -2 * second_ratio.real,
            "xss": -4 * third_ratio.real, "sss": -4 * third_ratio.imag}
