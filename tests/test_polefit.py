# =============================================================================
# test_polefit.py  tests of the resonator pole-pair fit
# =============================================================================

import numpy as np
import pytest

from divreso import MeasurementError
from divreso.polefit import fit_resonance

F0 = 38.73e3
FREQ = np.logspace(3, 6, 3001)


def loop_filter(freq, f0, q, noise=1e-4, seed=1):
    """N(s) / (s (s^2 + w0 s / Q + w0^2)) with real zeros at 90 and 196 kHz."""
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    zeros = (s + 2 * np.pi * 90e3) * (s + 2 * np.pi * 196e3)
    response = 1e12 * zeros / (s * (s ** 2 + w0 * s / q + w0 ** 2))
    rng = np.random.default_rng(seed)
    error = rng.normal(size=freq.size) + 1j * rng.normal(size=freq.size)
    return response * (1 + noise * error)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("q", [50.0, -20.0, 1000.0, 2.0, -6.5])
def test_known_resonance(q):
    f0, fitted_q = fit_resonance(FREQ, loop_filter(FREQ, F0, q))
    assert f0 == pytest.approx(F0, rel=1e-3)
    assert fitted_q == pytest.approx(q, rel=1e-3)


def test_coarse_sweep():
    freq = np.logspace(3, 6, 61)
    f0, q = fit_resonance(freq, loop_filter(freq, F0, -20.0))
    assert f0 == pytest.approx(F0, rel=1e-3)
    assert q == pytest.approx(-20.0, rel=1e-3)


def test_explicit_window():
    response = loop_filter(FREQ, F0, 50.0)
    f0, q = fit_resonance(FREQ, response, window=(20e3, 80e3))
    assert f0 == pytest.approx(F0, rel=1e-3)
    assert q == pytest.approx(50.0, rel=1e-3)


def test_resonance_elsewhere():
    f0, q = fit_resonance(FREQ, loop_filter(FREQ, 2 * F0, 50.0))
    assert f0 == pytest.approx(2 * F0, rel=1e-3)


# -----------------------------------------------------------------------------
# Faults
# -----------------------------------------------------------------------------

def test_real_poles_fail():
    s = 2j * np.pi * FREQ
    response = (s + 1e5) / (s * (s + 2 * np.pi * 20e3) * (s + 2 * np.pi * 80e3))
    with pytest.raises(MeasurementError, match="poles are real"):
        fit_resonance(FREQ, response)


def test_window_without_resonance_fails():
    response = loop_filter(FREQ, F0, 50.0)
    with pytest.raises(MeasurementError, match="outside the fitted points"):
        fit_resonance(FREQ, response, window=(200e3, 800e3))


def test_noise_only_fails():
    response = np.random.default_rng(0).normal(size=FREQ.size) + 0j
    with pytest.raises(MeasurementError, match="does not fit a resonator"):
        fit_resonance(FREQ, response)


def test_too_few_points():
    freq = np.linspace(30e3, 50e3, 5)
    with pytest.raises(MeasurementError, match="5 points"):
        fit_resonance(freq, loop_filter(freq, F0, 50.0))


def test_nan_fails():
    response = loop_filter(FREQ, F0, 50.0)
    response[10] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        fit_resonance(FREQ, response)
