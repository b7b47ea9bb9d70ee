# =============================================================================
# test_validity.py  tests of the valid time and the peak swing
# =============================================================================

import numpy as np
import pytest

from divreso import MeasurementError
from divreso.validity import (NeverValid, density_settled, peak_swing,
                              swing_settled, valid_time)

PERIOD = 250e-9
RELEASE = 10e-6
FULL_SCALE = 0.6
WINDOW = 40
CENTRE = WINDOW // 2 * PERIOD


def swing_trace(end_of_excursion, polarity=1.0, stop=200e-6):
    """Output at 1 V from release, falling linearly through 0.6 V at
    end_of_excursion to 0.2 V, then a 0.3 V sine."""
    ramp_start = end_of_excursion - 5e-6
    ramp_stop = end_of_excursion + 5e-6
    t = np.unique(np.concatenate([
        np.linspace(0, stop, 4001), [RELEASE, ramp_start, ramp_stop]]))
    v = np.interp(t, [RELEASE, ramp_start, ramp_stop], [1.0, 1.0, 0.2],
                  left=0.0)
    after = t > ramp_stop
    v[after] = 0.2 * np.cos(2 * np.pi * 20e3 * (t[after] - ramp_stop))
    return t, polarity * v


def first_order(level):
    state = 0.0
    bits = np.empty(level.size)
    for k, value in enumerate(level):
        bits[k] = 1.0 if state >= 0 else -1.0
        state += value - bits[k]
    return bits


def stuck_stream(stuck_until, clocks=800, input_level=None):
    """Bits stuck at +1 up to clock stuck_until, first-order modulation after."""
    bits_t = np.arange(clocks) * PERIOD + 0.6 * PERIOD
    if input_level is None:
        input_level = -0.5 * np.ones(clocks)
    bits = np.ones(clocks)
    bits[stuck_until:] = first_order(input_level[stuck_until:])
    return bits_t, bits, input_level * FULL_SCALE


# -----------------------------------------------------------------------------
# Swing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("polarity", [1.0, -1.0])
def test_swing_settles_at_known_time(polarity):
    t, v = swing_trace(17e-6, polarity)
    assert swing_settled(t, v, RELEASE) == pytest.approx(17e-6, abs=1e-12)


def test_swing_never_leaves():
    t, v = swing_trace(17e-6)
    assert swing_settled(t, 0.5 * v, RELEASE) == RELEASE


def test_swing_bound_is_used():
    t, v = swing_trace(17e-6)
    assert swing_settled(t, v, RELEASE, swing_max=0.9) == pytest.approx(
        12e-6 + 10e-6 * 0.1 / 0.8, abs=1e-12)


def test_swing_never_settles():
    t, v = swing_trace(17e-6)
    v[-3:] = -0.7
    with pytest.raises(NeverValid, match="-0.7 V at the end"):
        swing_settled(t, v, RELEASE)


# -----------------------------------------------------------------------------
# Bit density
# -----------------------------------------------------------------------------

def test_density_settles_at_known_clock():
    # at -0.5 of full scale each stuck bit adds 1.5/40, so 2 or 3 stuck bits
    # fit in the first good window depending on the pattern phase, and the
    # instant is that window's centre
    for stuck_until in (100, 101, 102, 103):
        bits_t, bits, u = stuck_stream(stuck_until)
        settled = density_settled(bits_t, bits, bits_t, u, 0, FULL_SCALE)
        expected = bits_t[stuck_until] - 2.5 * PERIOD + CENTRE
        assert abs(settled - expected) <= PERIOD


def test_density_ignores_bits_before_release():
    bits_t, bits, u = stuck_stream(0)
    settled = density_settled(bits_t, bits, bits_t, u, 40 * PERIOD, FULL_SCALE)
    assert settled == bits_t[40 + WINDOW // 2]


def test_density_of_a_sine():
    clocks = 2000
    level = 0.59 * np.sin(2 * np.pi * 20e3 * np.arange(clocks) * PERIOD)
    bits_t, bits, u = stuck_stream(300, clocks, level)
    settled = density_settled(bits_t, bits, bits_t, u, 0, FULL_SCALE)
    assert bits_t[300] - 12 * PERIOD + CENTRE <= settled <= bits_t[300] + CENTRE


def test_density_sign_error_never_settles():
    bits_t, bits, u = stuck_stream(100)
    with pytest.raises(NeverValid, match="bit density"):
        density_settled(bits_t, -bits, bits_t, u, 0, FULL_SCALE)


def test_density_full_scale_factor_two_never_settles():
    bits_t, bits, u = stuck_stream(100)
    with pytest.raises(NeverValid, match="bit density"):
        density_settled(bits_t, bits, bits_t, u, 0, 2 * FULL_SCALE)


def test_density_stuck_to_the_end():
    bits_t, bits, u = stuck_stream(100)
    bits[-30:] = 1.0
    with pytest.raises(NeverValid, match="last window"):
        density_settled(bits_t, bits, bits_t, u, 0, FULL_SCALE)


def test_density_short_record():
    bits_t, bits, u = stuck_stream(0, clocks=30)
    with pytest.raises(MeasurementError, match="fewer than one window"):
        density_settled(bits_t, bits, bits_t, u, 0, FULL_SCALE)


def test_density_garbled_bits():
    bits_t, bits, u = stuck_stream(100)
    bits[200] = 0.3
    with pytest.raises(MeasurementError, match="bits"):
        density_settled(bits_t, bits, bits_t, u, 0, FULL_SCALE)


# -----------------------------------------------------------------------------
# Combined, either part last
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("swing_end, stuck_until", [(30e-6, 60), (12e-6, 120)])
def test_valid_time_takes_the_later_part(swing_end, stuck_until):
    t, v = swing_trace(swing_end)
    bits_t, bits, u = stuck_stream(stuck_until)
    result = valid_time(t, v, bits_t, bits, bits_t, u, RELEASE, FULL_SCALE)
    swing = swing_settled(t, v, RELEASE)
    density = density_settled(bits_t, bits, bits_t, u, RELEASE, FULL_SCALE)
    assert result == pytest.approx(max(swing, density) - RELEASE, abs=1e-15)
    if swing_end > bits_t[stuck_until]:
        assert result == pytest.approx(swing_end - RELEASE, abs=1e-12)
    else:
        assert abs(result - (bits_t[stuck_until] + CENTRE - RELEASE)) <= 3.5 * PERIOD


# -----------------------------------------------------------------------------
# Peak swing
# -----------------------------------------------------------------------------

def test_peak_swing_interior_and_ends():
    t = np.array([0, 2, 4, 6, 8, 10]) * 1e-6
    v = np.array([0.0, 0.3, -0.45, 0.2, 0.8, 0.0])
    assert peak_swing(t, v, 1e-6, 6e-6) == pytest.approx(0.45)
    assert peak_swing(t, v, 5e-6, 7e-6) == pytest.approx(0.5)
    assert peak_swing(t, -v, 0, 10e-6) == pytest.approx(0.8)


def test_peak_swing_outside_data():
    t = np.array([0, 1, 2]) * 1e-6
    with pytest.raises(MeasurementError, match="outside the data"):
        peak_swing(t, np.zeros(3), 1e-6, 3e-6)
