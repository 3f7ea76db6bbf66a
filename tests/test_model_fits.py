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
    transition, hold = fits.hold_equivalent(145e3, 0.72, CLOCK)
    settled = np.linalg.solve(np.eye(2) - transition, hold)
    assert settled[0] == pytest.approx(1, abs=1e-10)
    assert settled[1] == pytest.approx(0, abs=1e-10)


@pytest.mark.parametrize("f0, q", [(145e3, 0.72), (120e3, 0.9), (185e3, 0.6)])
def test_discrete_step_matches_the_analog_step(f0, q):
    print(f"comparing the discrete step with the analog one at {f0 / 1e3:g} kHz, Q {q}")
    states = fits.discrete_response(*fits.hold_equivalent(f0, q, CLOCK), np.ones(400))
    time = np.arange(400) / CLOCK
    expected = analog_step(time, f0, q)
    assert np.max(np.abs(states[:, 0] - expected)) < 1e-10
    assert states[0, 0] == 0

    # The second state is the slope over w0, (w0 / wd) exp(-sigma t) sin(wd t) for a step
    omega = 2 * math.pi * f0
    ringing = omega * math.sqrt(1 - 1 / (4 * q * q))
    slope = omega / ringing * np.exp(-omega / (2 * q) * time) * np.sin(ringing * time)
    assert np.max(np.abs(states[:, 1] - slope)) < 1e-10


def test_discrete_poles_follow_the_analog_poles():
    f0, q = 150e3, 0.707
    transition, _ = fits.hold_equivalent(f0, q, CLOCK)
    omega = 2 * math.pi * f0
    expected = np.exp(np.roots([1, omega / q, omega**2]) / CLOCK)
    assert np.trace(transition) == pytest.approx(np.sum(expected).real, rel=1e-12)
    assert np.linalg.det(transition) == pytest.approx(np.prod(expected).real, rel=1e-12)


def test_discrete_filter_holds_a_level_from_rest():
    states = fits.discrete_response(*fits.hold_equivalent(145e3, 0.72, CLOCK), np.full(50, 0.7), start=0.7)
    assert np.allclose(states[:, 0], 0.7, atol=1e-12)
    assert np.allclose(states[:, 1], 0, atol=1e-12)


@pytest.mark.parametrize("f0, q, clock", [(0, 0.7, CLOCK), (150e3, 0, CLOCK), (150e3, 0.7, 0)])
def test_no_discrete_filter_without_positive_values(f0, q, clock):
    with pytest.raises(fits.FitError):
        fits.hold_equivalent(f0, q, clock)


def sine_with_terms(terms, amplitude=0.075, phase=0.4, points=1600, centre=0.7):
    """One period of a sine through the buffer's terms, with x and s taken from the sine itself."""
    angle = 2 * math.pi * np.arange(points) / points
    level = amplitude * np.cos(angle + phase)
    slope = -amplitude * np.sin(angle + phase)
    return centre + level + (terms["xs"] * level * slope + terms["ss"] * slope**2
                             + terms["xss"] * level * slope**2 + terms["sss"] * slope**3)


@pytest.mark.parametrize("terms", [{"xs": 4e-3, "ss": 0, "xss": 0, "sss": 0},
                                   {"xs": 0, "ss": -3e-3, "xss": 0, "sss": 0},
                                   {"xs": 1e-3, "ss": 2e-3, "xss": 0.05, "sss": -0.02}],
                         ids=["level_slope", "slope_squared", "all"])
def test_buffer_terms_come_back_from_their_harmonics(terms):
    print(f"fitting the buffer's terms {terms} from a sine that carries them")
    fundamental, second, third = fits.phasors(sine_with_terms(terms), 3)
    fitted = fits.buffer_terms(fundamental, second, third)
    for name, value in terms.items():
        assert fitted[name] == pytest.approx(value, rel=2e-3, abs=1e-8)


def test_buffer_term_sign_follows_the_harmonic():
    # A second harmonic that peaks where the sine peaks is -ss s^2 (s is zero at the peak)
    angle = 2 * math.pi * np.arange(1000) / 1000
    wave = 0.075 * np.cos(angle) + 0.075e-3 * np.cos(2 * angle)
    fitted = fits.buffer_terms(*fits.phasors(wave, 3))
    assert fitted["ss"] == pytest.approx(-2 * 0.075e-3 / 0.075**2, rel=1e-9)
    assert fitted["xs"] == pytest.approx(0, abs=1e-9)


def test_phasor_gives_amplitude_and_phase():
    angle = 2 * math.pi * np.arange(64) / 64
    fundamental, second = fits.phasors(0.3 + 0.075 * np.cos(angle + 0.4) + 1e-3 * np.cos(2 * angle - 1.0), 2)
    assert fundamental == pytest.approx(0.075 * np.exp(0.4j), rel=1e-12)
    assert second == pytest.approx(1e-3 * np.exp(-1.0j), rel=1e-12)


@pytest.mark.parametrize("samples", [np.ones(6), np.array([0.1, math.nan] * 20)], ids=["short", "not_finite"])
def test_phasors_refuse_bad_samples(samples):
    with pytest.raises(fits.FitError):
        fits.phasors(samples, 3)


def test_buffer_terms_need_a_fundamental():
    with pytest.raises(fits.FitError):
        fits.buffer_terms(0j, 1e-5 + 0j, 1e-6 + 0j)
