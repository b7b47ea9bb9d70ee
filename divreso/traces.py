# =============================================================================
# traces.py  waveform checks and threshold crossings
# =============================================================================

import numpy as np

from divreso import MeasurementError


def check_trace(t, values, name):
    """Return t and values as float arrays after checking they form a trace."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or values.ndim != 1:
        raise MeasurementError(f"{name}: expected one-dimensional arrays")
    if t.size != values.size:
        raise MeasurementError(
            f"{name}: {values.size} values against {t.size} time points")
    if t.size < 2:
        raise MeasurementError(f"{name}: fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{name}: contains nan or inf")
    if np.any(np.diff(t) < 0):
        raise MeasurementError(f"{name}: time is not monotonic")
    return t, values


def rising_crossings(t, values, level, name="trace"):
    """Times at which values rises through level, linearly interpolated."""
    t, values = check_trace(t, values, name)
    below = values < level
    starts = np.nonzero(below[:-1] & ~below[1:])[0]
    v0 = values[starts]
    v1 = values[starts + 1]
    fraction = (level - v0) / (v1 - v0)
    return t[starts] + fraction * (t[starts + 1] - t[starts])


def window_mean(t, values, t_from, t_to, name="trace"):
    """Time-weighted mean of a piecewise-linear trace over [t_from, t_to]."""
    t, values = check_trace(t, values, name)
    t_window, v_window = clip(t, values, t_from, t_to, name)
    area = np.sum(0.5 * (v_window[1:] + v_window[:-1]) * np.diff(t_window))
    return area / (t_window[-1] - t_window[0])


def clip(t, values, t_from, t_to, name="trace"):
    """The part of a trace inside [t_from, t_to], ends interpolated."""
    if not t_to > t_from:
        raise MeasurementError(
            f"{name}: empty window {t_from:.6g} s to {t_to:.6g} s")
    slack = 1e-9 * (t[-1] - t[0])
    if t_from < t[0] - slack or t_to > t[-1] + slack:
        raise MeasurementError(
            f"{name}: window {t_from:.6g} s to {t_to:.6g} s lies outside the "
            f"data ({t[0]:.6g} s to {t[-1]:.6g} s)")
    t_from = max(t_from, t[0])
    t_to = min(t_to, t[-1])
    inside = (t > t_from) & (t < t_to)
    t_window = np.concatenate(([t_from], t[inside], [t_to]))
    v_window = np.concatenate(([np.interp(t_from, t, values)], values[inside],
                               [np.interp(t_to, t, values)]))
    return t_window, v_window
