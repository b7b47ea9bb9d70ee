# =============================================================================
# test_power.py  tests of the average power
# =============================================================================

import numpy as np
import pytest

from divreso import MeasurementError
from divreso.power import average_power


def test_constant_supply():
    t = np.array([0, 1e-9, 5e-9, 1e-6, 3e-6])
    vdd = np.full(t.size, 1.8)
    current = np.full(t.size, 50e-6)
    assert average_power(t, [(vdd, current)]) == pytest.approx(90e-6, rel=1e-12)


def test_pulse_on_uneven_time_points():
    # 100 uA for 1 us out of every 4 us, 2 ns edges, 3 periods
    corners = []
    for period in range(3):
        start = period * 4e-6
        corners += [start, start + 2e-9, start + 1e-6, start + 1e-6 + 2e-9]
    t = np.unique(np.concatenate([corners, [12e-6],
                                  np.random.default_rng(1).uniform(0, 12e-6, 500)]))
    level = np.interp(t, corners + [12e-6],
                      [0, 100e-6, 100e-6, 0] * 3 + [0])
    vdd = np.full(t.size, 1.8)
    # each pulse holds 1 us of full current
    assert average_power(t, [(vdd, level)]) == pytest.approx(
        1.8 * 100e-6 * 1e-6 / 4e-6, rel=1e-9)

    # over the first pulse alone, with both ends between time points
    window = average_power(t, [(vdd, level)], 0.5e-6, 1.5e-6)
    assert window == pytest.approx(1.8 * 100e-6 * (0.5e-6 + 1e-9) / 1e-6,
                                   rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_sign_convention(order):
    t = np.linspace(0, 1e-6, 11)
    # a supply sending 50 uA in and a reference taking 10 uA back out
    supply = (np.full(t.size, 1.8), np.full(t.size, 50e-6))
    reference = (np.full(t.size, 0.5), np.full(t.size, -10e-6))
    pins = [supply, reference] if order == 0 else [reference, supply]
    assert average_power(t, pins) == pytest.approx(90e-6 - 5e-6, rel=1e-12)
    assert average_power(t, [reference]) == pytest.approx(-5e-6, rel=1e-12)


def test_no_pins():
    with pytest.raises(MeasurementError, match="no pins"):
        average_power(np.array([0, 1.0]), [])


def test_length_mismatch():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="pin 1 current: 10 values"):
        average_power(t, [(np.ones(11), np.ones(11)),
                          (np.ones(11), np.ones(10))])


def test_window_outside_data():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="outside the data"):
        average_power(t, [(np.ones(11), np.ones(11))], 0, 2e-6)
