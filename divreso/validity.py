# =============================================================================
# validity.py  reset-release valid time and peak swing
# =============================================================================

import numpy as np

from divreso import MeasurementError
from divreso.spectrum import bipolar
from divreso.traces import check_trace, clip


class NeverValid(MeasurementError):
    """The record ends before the output becomes valid for good."""


def valid_time(t, vdiff, bits_t, bits, u_t, u, t_release, full_scale,
               swing_max=0.6, window=40, tolerance=0.1):
    """Time from reset release until the bit stream is valid for good.

    The stream is valid from the later of two instants, and the result is
    that instant less t_release:

    * swing: after it, |vdiff| (the differential loop-filter output, linearly
      interpolated) never exceeds swing_max again up to the end of the
      record. It is the point where the trace last comes back inside the
      bound, or t_release if it never leaves.
    * density: for a bit at time bits_t[j], the window is bits j to
      j+window-1. It is in tolerance when the mean of those +/-1 bits differs
      from the mean of u / full_scale over the same samples by tolerance or
      less. The instant is the centre of the first window from which every
      window up to the end of the record is in tolerance, the time of bit
      j+window//2. A leading window would credit the stream with bits that
      are still held in reset, and a trailing one would add the whole
      window to the valid time.

    Only samples at or after t_release count. u is read at bits_t by linear
    interpolation. full_scale is the input that drives the bit density to
    +1. Raises NeverValid when the record ends out of bounds.
    """
    t_swing = swing_settled(t, vdiff, t_release, swing_max)
    t_density = density_settled(bits_t, bits, u_t, u, t_release, full_scale,
                                window, tolerance)
    return max(t_swing, t_density) - t_release


def swing_settled(t, vdiff, t_from, swing_max=0.6):
    """First time after which |vdiff| stays within swing_max to the end."""
    t, vdiff = check_trace(t, vdiff, "vdiff")
    if swing_max <= 0:
        raise MeasurementError("swing_max must be positive")
    if not t[0] <= t_from < t[-1]:
        raise MeasurementError(
            f"vdiff: release at {t_from:.6g} s is outside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    t, vdiff = clip(t, vdiff, t_from, t[-1], "vdiff")

    outside = np.abs(vdiff) > swing_max
    if outside[-1]:
        raise NeverValid(
            f"differential output is {vdiff[-1]:.3g} V at the end of the record, "
            f"outside +/-{swing_max:g} V")
    if not np.any(outside):
        return t_from
    last = np.nonzero(outside)[0][-1]
    level = np.copysign(swing_max, vdiff[last])
    fraction = (vdiff[last] - level) / (vdiff[last] - vdiff[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last])


def density_settled(bits_t, bits, u_t, u, t_from, full_scale, window=40,
                    tolerance=0.1):
    """Centre of the first window from which every window tracks the input."""
    bits_t, bits = check_trace(bits_t, bits, "bits")
    bits = bipolar(bits)
    u_t, u = check_trace(u_t, u, "input")
    if full_scale <= 0 or window < 1 or tolerance <= 0:
        raise MeasurementError(
            "full_scale, window and tolerance must be positive")
    if bits_t[0] < u_t[0] or bits_t[-1] > u_t[-1]:
        raise MeasurementError("input record does not cover the bit record")

    after = bits_t >= t_from
    bits_t = bits_t[after]
    bits = bits[after]
    if bits.size < window:
        raise MeasurementError(
            f"{bits.size} bits after release, fewer than one window of {window}")
    level = np.interp(bits_t, u_t, u) / full_scale

    kernel = np.ones(window) / window
    bit_mean = np.convolve(bits, kernel, mode="valid")
    input_mean = np.convolve(level, kernel, mode="valid")
    failing = np.abs(bit_mean - input_mean) > tolerance
    if failing[-1]:
        raise NeverValid(
            f"bit density misses the input by {abs(bit_mean[-1] - input_mean[-1]):.3g} "
            f"of full scale in the last window, tolerance {tolerance:g}")
    first = np.nonzero(failing)[0][-1] + 1 if np.any(failing) else 0
    return bits_t[first + window // 2]


def peak_swing(t, vdiff, t_from, t_to):
    """Largest |vdiff| over [t_from, t_to], linearly interpolated at the ends."""
    t, vdiff = check_trace(t, vdiff, "vdiff")
    _, values = clip(t, vdiff, t_from, t_to, "vdiff")
    return float(np.max(np.abs(values)))
