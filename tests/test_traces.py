# =============================================================================
# test_traces.py  tests of the waveform helpers
# =============================================================================

import numpy as np
import pytest

from divreso import MeasurementError
from divreso.traces import rising_crossings, window_mean


def test_rising_crossings_only():
    t = np.array([0, 1, 2, 3, 4, 5, 6.0])
    v = np.array([0, 0, 1.8, 1.8, 0, 0.45, 1.8])
    assert np.allclose(rising_crossings(t, v, 0.9), [1.5, 5 + 1 / 3])
    assert np.allclose(rising_crossings(t, 1.8 - v, 0.9), [3.5])


def test_window_mean_of_a_ramp():
    t = np.array([0, 4.0])
    assert window_mean(t, np.array([0, 4.0]), 1, 3) == pytest.approx(2.0)
    assert window_mean(t, np.array([0, 4.0]), 3, 4) == pytest.approx(3.5)


def test_time_going_back():
    with pytest.raises(MeasurementError, match="clk: time is not monotonic"):
        rising_crossings(np.array([0, 2, 1.0]), np.zeros(3), 0.9, "clk")


def test_nan_in_trace():
    with pytest.raises(MeasurementError, match="ready: contains nan"):
        rising_crossings(np.array([0, 1, 2.0]), np.array([0, np.nan, 1]), 0.5,
                         "ready")
