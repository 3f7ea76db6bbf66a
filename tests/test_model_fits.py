"""Model fit tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts" / "model"))
import fits  # noqa: E402

CLOCK = 16e6


def analog_step(time, f0, q):
    """Unit step response of w0^2 / (s^2 + s w0 / Q + w0^2) for Q above 0.5."""
    omega = 2 * math.pi * f0
    decay = omega / (2 * q)
    ringing = omega * math.sqrt(1 - 1 / (4 * q * q))
    return 1 - np.exp(-decay * time) * (np.cos(ringing * time) + decay / ringing * np.sin(ringing * time))


def test_quadratic_gives_its_coefficients():
    print("fitting a quadratic with known coefficients")
    current = np.linspace(48e-6, 208e-6, 7)
    vtia = 0.552 + 1180 * current + 2.0e4 * current**2
    (c0, c1, c2), residual = fits.polynomial(current, vtia, 2)
    assert c0 == pytest.approx(0.552, abs=1e-9)
    assert c1 == pytest.approx(1180, rel=1e-7)
    assert c2 == pytest.approx(2.0e4, rel=1e-5)
    assert residual < 1e-12


def test_quadratic_keeps_a_negative_bend():
    current = np.linspace(0, 255e-6, 9)
    (_, c1, c2), _ = fits.polynomial(current, 0.5 + 1000 * current - 3.0e4 * current**2, 2)
    assert c1 == pytest.approx(1000, rel=1e-6)
    assert c2 == pytest.approx(-3.0e4, rel=1e-5)


def test_quadratic_reports_its_miss():
    current = np.linspace(0, 1, 5)
    values = current.copy()
    values[2] += 0.01
    _, residual = fits.polynomial(current, values, 1)
    assert residual == pytest.approx(0.008, rel=1e-6)


@pytest.mark.parametrize("x, y", [([1, 2], [1, 2]), ([1, 1, 1], [1, 2, 3]), ([1, 2, 3], [1, math.nan, 3])],
                         ids=["too_few", "one_abscissa", "not_finite"])
def test_quadratic_refuses_bad_points(x, y):
    with pytest.raises(fits.FitError):
        fits.polynomial(x, y, 2)


def test_low_pass_gives_gain_f0_and_q():
    print("fitting a low pass with known gain, f0 and Q")
    frequency = np.logspace(3, math.log10(3e5), 60)
    response = fits.analog_response(frequency, 1.0015, 145e3, 0.72)
    gain, f0, q, error = fits.low_pass(frequency, response)
    assert gain == pytest.approx(1.0015, rel=1e-9)
    assert f0 == pytest.approx(145e3, rel=1e-9)
    assert q == pytest.approx(0.72, rel=1e-9)
    assert error < 1e-9


@pytest.mark.parametrize("q", [0.5, 1.2])
def test_low_pass_tells_q_apart(q):
    frequency = np.logspace(3, 6, 50)
    _, _, fitted, _ = fits.low_pass(frequency, fits.analog_response(frequency, 1, 150e3, q))
    assert fitted == pytest.approx(q, rel=1e-9)


def test_inverted_response_fails():
    frequency = np.logspace(3, 6, 50)
    with pytest.raises(fits.FitError):
        fits.low_pass(frequency, -fits.analog_response(frequency, 1, 150e3, 0.7))


def test_high_pass_fails():
    frequency = np.logspace(3, 6, 50)
    ratio = frequency / 150e3
    with pytest.raises(fits.FitError):
        fits.low_pass(frequency, -ratio**2 / (1 - ratio**2 + 1j * ratio / 0.7))


def test_discrete_filter_has_unit_dc_gain():
    b1, b2, a1, a2 = fits.step_invariant(145e3, 0.72, CLOCK)
    assert (b1 + b2) / (1 + a1 + a2) == pytest.approx(1, abs=1e-10)


@pytest.mark.parametrize("f0, q", [(145e3, 0.72), (120e3, 0.9), (185e3, 0.6)])
def test_discrete_step_matches_the_analog_step(f0, q):
    print(f"comparing the discrete step with the analog one at {f0 / 1e3:g} kHz, Q {q}")
    coefficients = fits.step_invariant(f0, q, CLOCK)
    steps = fits.discrete_response(coefficients, np.ones(400))
    expected = analog_step(np.arange(400) / CLOCK, f0, q)
    assert np.max(np.abs(steps - expected)) < 1e-10
    assert steps[0] == 0


def test_discrete_poles_follow_the_analog_poles():
    f0, q = 150e3, 0.707
    _, _, a1, a2 = fits.step_invariant(f0, q, CLOCK)
    omega = 2 * math.pi * f0
    poles = np.roots([1, omega / q, omega**2])
    expected = np.exp(poles / CLOCK)
    assert a1 == pytest.approx(-np.sum(expected).real, rel=1e-12)
    assert a2 == pytest.approx(np.prod(expected).real, rel=1e-12)


def test_discrete_filter_holds_a_level_from_rest():
    coefficients = fits.step_invariant(145e3, 0.72, CLOCK)
    assert np.allclose(fits.discrete_response(coefficients, np.full(50, 0.7), start=0.7), 0.7, atol=1e-12)


@pytest.mark.parametrize("f0, q, clock", [(0, 0.7, CLOCK), (150e3, 0, CLOCK), (150e3, 0.7, 0)])
def test_no_discrete_filter_without_positive_values(f0, q, clock):
    with pytest.raises(fits.FitError):
        fits.step_invariant(f0, q, clock)
