# =============================================================================
# spectrum.py  windowed FFT, SNDR and third harmonic
# =============================================================================

from typing import NamedTuple

import numpy as np

from divreso import MeasurementError

# cosine-sum coefficients and main-lobe half width in bins
WINDOWS = {
    "hann":           ((0.5, 0.5), 2),
    "blackmanharris": ((0.35875, 0.48829, 0.14128, 0.01168), 4),
}

HARMONICS = range(2, 10)

# A tone's lobe must stand this far above the in-band noise floor of the same
# number of bins, or the record holds no tone (a stuck loop, a constant stream).
TONE_MARGIN = 10.0


class SndrResult(NamedTuple):
    sndr_db: float
    signal_dbfs: float
    hd3_dbc: float


def window_samples(name, length):
    """Periodic (DFT-even) window, so a tone on a bin leaks only into its lobe."""
    if name not in WINDOWS:
        raise MeasurementError(
            f"unknown window '{name}' (known: {', '.join(WINDOWS)})")
    coefficients, _ = WINDOWS[name]
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** m * a * np.cos(m * phase)
               for m, a in enumerate(coefficients))


def bipolar(bits, name="bits"):
    """A bit stream as +/-1 floats. A stream of only 0 and 1 is mapped to -1, +1."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasurementError(f"{name}: expected a one-dimensional stream")
    levels = set(np.unique(bits))
    if levels <= {0.0, 1.0} and 0.0 in levels:
        return 2 * bits - 1
    if levels <= {-1.0, 1.0}:
        return bits
    raise MeasurementError(f"{name}: values other than +/-1 or 0/1")


def power_spectrum(samples, window="hann"):
    """One-sided power per bin. A sine of amplitude A sums to A^2/2 over its lobe."""
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    weights = window_samples(window, length)
    spectrum = np.abs(np.fft.rfft(samples * weights)) ** 2
    spectrum *= 2 / (length * np.sum(weights ** 2))
    spectrum[0] /= 2
    if length % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sndr(bits, fs, fin, band, window="hann", full_scale=1.0, tone_margin=TONE_MARGIN):
    """SNDR in band, tone level against full scale, and HD3 of a coherent record.

    The tone must sit exactly on a bin. With the main-lobe half width L of the
    window (2 bins for hann, 4 for blackmanharris):

    * signal: bins k0-L to k0+L around the tone bin k0.
    * DC leakage: bins 0 to L, ignored.
    * distortion: the lobes (+/-L bins) of harmonics 2 to 9, folded about
      fs/2, where they fall in band clear of DC and the signal.
    * noise: every other bin from L+1 up to the last bin at or below band.
      Their mean power per bin stands in for the bins that were set aside,
      so noise counts over the whole band (band*N/fs bins) less the
      distortion bins.
    * hd3: the lobe at 3*fin (folded), read wherever it falls, in or out of
      band, relative to the signal.

    signal_dbfs is relative to a sine of amplitude full_scale (1 for +/-1
    bits). A plain real-valued record can be passed in place of bits.

    The tone must stand tone_margin (a power ratio) over the noise of its own
    bins, so that a figure is never read off a tone that is not there. A
    record of an overloaded loop, whose SNDR is wanted however low, passes
    tone_margin=0.
    """
    samples = np.asarray(bits, dtype=float)
    if samples.ndim == 1 and set(np.unique(samples)) <= {0.0, 1.0, -1.0}:
        samples = bipolar(samples)
    if samples.ndim != 1 or samples.size < 16:
        raise MeasurementError("sndr: need a one-dimensional record of 16 or "
                               "more samples")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("sndr: record contains nan or inf")
    if not (fs > 0 and fin > 0 and band > 0 and full_scale > 0):
        raise MeasurementError("sndr: fs, fin, band and full_scale must be "
                               "positive")
    if window not in WINDOWS:
        raise MeasurementError(
            f"unknown window '{window}' (known: {', '.join(WINDOWS)})")

    length = samples.size
    half_width = WINDOWS[window][1]
    nyquist_bin = length // 2

    position = fin * length / fs
    tone_bin = int(round(position))
    if abs(position - tone_bin) > 1e-6:
        raise MeasurementError(
            f"sndr: tone {fin:.6g} Hz falls at bin {position:.4f} of a "
            f"{length}-point record; nearest bin frequency is "
            f"{tone_bin * fs / length:.6g} Hz")
    band_bin = int(np.floor(band * length / fs + 1e-9))
    if band_bin > nyquist_bin:
        raise MeasurementError(f"sndr: band {band:.6g} Hz is above fs/2")
    if tone_bin - half_width <= half_width:
        raise MeasurementError(
            f"sndr: tone at bin {tone_bin} overlaps the DC leakage of the "
            f"{window} window")
    if tone_bin > band_bin:
        raise MeasurementError(
            f"sndr: tone at bin {tone_bin} is above the band (bin {band_bin})")

    power = power_spectrum(samples, window)

    # set aside DC, signal and harmonic lobes
    signal_bins = np.arange(tone_bin - half_width, tone_bin + half_width + 1)
    taken = np.zeros(power.size, dtype=bool)
    taken[:half_width + 1] = True
    taken[signal_bins] = True
    harmonic = np.zeros(power.size, dtype=bool)
    for order in HARMONICS:
        centre = _folded_bin(order * tone_bin, length)
        lobe = np.arange(centre - half_width, centre + half_width + 1)
        lobe = lobe[(lobe >= 0) & (lobe <= band_bin)]
        if lobe.size and not np.any(taken[lobe]):
            harmonic[lobe] = True
    in_band = np.zeros(power.size, dtype=bool)
    in_band[1:band_bin + 1] = True
    noise_bins = in_band & ~taken & ~harmonic
    if not np.any(noise_bins):
        raise MeasurementError("sndr: no noise bins left in band")

    signal = np.sum(power[signal_bins])
    noise_per_bin = np.mean(power[noise_bins])
    floor = noise_per_bin * signal_bins.size
    if tone_margin > 0 and not signal > tone_margin * floor:
        raise MeasurementError(
            f"sndr: no tone above the noise floor at bin {tone_bin} "
            f"({_decibels(signal / floor) if floor > 0 else 0:.1f} dB over the "
            f"noise of its {signal_bins.size} bins, "
            f"{10 * np.log10(tone_margin):.0f} dB needed)")
    distortion = np.sum(power[harmonic])
    noise_and_distortion = (distortion
                            + noise_per_bin * (band_bin - np.count_nonzero(harmonic)))
    if signal <= 0:
        raise MeasurementError(f"sndr: no power at the tone bin {tone_bin}")
    if noise_and_distortion <= 0:
        raise MeasurementError("sndr: no noise or distortion in band")

    third = _folded_bin(3 * tone_bin, length)
    third_bins = np.arange(max(third - half_width, 0),
                           min(third + half_width, nyquist_bin) + 1)
    if np.any(taken[third_bins]):
        raise MeasurementError(
            f"sndr: third harmonic at bin {third} overlaps DC or the signal")
    third_power = np.sum(power[third_bins])
    if third_power <= 0:
        raise MeasurementError(f"sndr: no power at the third harmonic bin {third}")

    return SndrResult(
        sndr_db=float(10 * np.log10(signal / noise_and_distortion)),
        signal_dbfs=float(10 * np.log10(signal / (full_scale ** 2 / 2))),
        hd3_dbc=float(10 * np.log10(third_power / signal)),
    )


def _decibels(ratio):
    return float(10 * np.log10(ratio)) if ratio > 0 else float("-inf")


def _folded_bin(index, length):
    index %= length
    return length - index if index > length // 2 else index
