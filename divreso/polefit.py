# =============================================================================
# polefit.py  resonator pole-pair fit from an AC response
# =============================================================================

from typing import NamedTuple

import numpy as np

from divreso import MeasurementError

MIN_POINTS = 10


class Resonance(NamedTuple):
    f0_hz: float
    q: float


def fit_resonance(freq_hz, response, window=None, span=2.0, iterations=30,
                  max_residual=0.05):
    """Resonance frequency and Q of the complex pole pair of a loop filter.

    The response is fitted with N(s) / (s (s^2 + a1 s + a0)), N of second
    order, by Levy's linearised least squares refined with Sanathanan-Koerner
    weights. Then f0 = sqrt(a0) / 2 pi and Q = sqrt(a0) / a1, negative for
    poles in the right half plane.

    window (f_lo, f_hi) picks the points to fit. Without it, a first fit is
    made over f_peak/span to f_peak*span around the peak of |H| f (the
    integrator taken out) and a second one over the same span around the
    fitted f0, because resistor capacitance can pull the visible peak away
    from the poles. The fit fails if the poles are real, f0 falls outside
    the fitted points, or the relative rms misfit exceeds max_residual.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq_hz.ndim != 1 or freq_hz.shape != response.shape:
        raise MeasurementError("fit_resonance: frequency and response must be "
                               "one-dimensional and of equal length")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(response))):
        raise MeasurementError("fit_resonance: data contains nan or inf")
    if np.any(freq_hz <= 0):
        raise MeasurementError("fit_resonance: frequencies must be positive")
    if not np.any(np.abs(response) > 0):
        raise MeasurementError("fit_resonance: response is zero")

    if window is not None:
        return _fit_window(freq_hz, response, *window, iterations, max_residual)

    peak = freq_hz[np.argmax(np.abs(response) * freq_hz)]
    first = _fit_window(freq_hz, response, peak / span, peak * span,
                        iterations, max_residual)
    return _fit_window(freq_hz, response, first.f0_hz / span,
                       first.f0_hz * span, iterations, max_residual)


def _fit_window(freq_hz, response, f_lo, f_hi, iterations, max_residual):
    inside = (freq_hz >= f_lo) & (freq_hz <= f_hi)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasurementError(
            f"fit_resonance: {np.count_nonzero(inside)} points between "
            f"{f_lo:.6g} Hz and {f_hi:.6g} Hz, at least {MIN_POINTS} needed")
    freq = freq_hz[inside]
    h = response[inside]

    # work in s normalised to the window centre for conditioning
    scale = 2 * np.pi * np.sqrt(f_lo * f_hi)
    p = 2j * np.pi * freq / scale
    weight = np.ones(freq.size)
    previous = None
    for _ in range(iterations):
        columns = np.column_stack([h * p ** 2, h * p, -p ** 2, -p,
                                   -np.ones_like(p)]) / weight[:, None]
        target = -h * p ** 3 / weight
        matrix = np.vstack([columns.real, columns.imag])
        rhs = np.concatenate([target.real, target.imag])
        solution = np.linalg.lstsq(matrix, rhs, rcond=None)[0]
        a1, a0 = solution[:2]
        weight = np.abs(p * (p ** 2 + a1 * p + a0))
        if np.any(weight == 0):
            raise MeasurementError("fit_resonance: fitted pole on a data point")
        if previous is not None and np.allclose(solution, previous,
                                                rtol=1e-12, atol=0):
            break
        previous = solution

    b2, b1, b0 = solution[2:]
    model = (b2 * p ** 2 + b1 * p + b0) / (p * (p ** 2 + a1 * p + a0))
    misfit = np.sqrt(np.mean(np.abs(model - h) ** 2 / np.abs(h) ** 2))
    if not misfit <= max_residual:
        raise MeasurementError(
            f"fit_resonance: response between {f_lo:.6g} Hz and {f_hi:.6g} Hz "
            f"does not fit a resonator ({100 * misfit:.3g}% rms misfit)")
    if a0 <= 0 or a1 ** 2 >= 4 * a0:
        raise MeasurementError(
            f"fit_resonance: no complex pole pair between {f_lo:.6g} Hz and "
            f"{f_hi:.6g} Hz (fitted poles are real)")

    f0 = np.sqrt(a0) * scale / (2 * np.pi)
    if not f_lo <= f0 <= f_hi:
        raise MeasurementError(
            f"fit_resonance: fitted f0 {f0:.6g} Hz lies outside the fitted "
            f"points ({f_lo:.6g} Hz to {f_hi:.6g} Hz)")
    q = np.sqrt(a0) / a1 if a1 != 0 else np.inf
    return Resonance(f0_hz=float(f0), q=float(q))
