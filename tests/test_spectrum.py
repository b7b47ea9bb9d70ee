# =============================================================================
# test_spectrum.py  tests of the SNDR measurement
# =============================================================================

import numpy as np
import pytest

from divreso import MeasurementError
from divreso.spectrum import power_spectrum, sndr

FS = 4e6
FIN = 20e3
BAND = 50e3


def tone(length, amplitude=0.5, frequency=FIN, phase=0.3):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * frequency * n / FS + phase)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("window", ["hann", "blackmanharris"])
@pytest.mark.parametrize("snr_db", [60.0, 45.0])
def test_white_noise_snr(window, snr_db):
    length = 40000
    signal = 0.5 ** 2 / 2
    # white noise spreads over fs/2, of which the band holds BAND/(FS/2)
    variance = signal * 10 ** (-snr_db / 10) * (FS / 2) / BAND
    noise = np.random.default_rng(7).normal(0, np.sqrt(variance), length)
    result = sndr(tone(length) + noise, FS, FIN, BAND, window=window)
    assert result.sndr_db == pytest.approx(snr_db, abs=1.0)


def test_third_harmonic_out_of_band():
    length = 2000
    record = tone(length) + 0.5 * 10 ** (-50 / 20) * np.sin(
        2 * np.pi * 3 * FIN * np.arange(length) / FS + 1.1)
    result = sndr(record, FS, FIN, BAND)
    assert 3 * FIN > BAND
    assert result.hd3_dbc == pytest.approx(-50, abs=1.0)
    assert result.sndr_db > 150


def test_second_harmonic_in_band():
    length = 2000
    record = tone(length) + 0.5 * 10 ** (-40 / 20) * np.sin(
        2 * np.pi * 2 * FIN * np.arange(length) / FS + 0.4)
    result = sndr(record, FS, FIN, BAND)
    assert result.sndr_db == pytest.approx(40, abs=0.1)
    assert result.hd3_dbc < -150


def test_harmonic_outside_band_is_not_distortion():
    length = 2000
    record = tone(length) + 0.5 * 10 ** (-30 / 20) * np.sin(
        2 * np.pi * 3 * FIN * np.arange(length) / FS)
    assert sndr(record, FS, FIN, BAND).sndr_db > 150


def test_signal_level():
    length = 2000
    assert sndr(tone(length, 0.5), FS, FIN, BAND).signal_dbfs == pytest.approx(
        -6.0206, abs=0.01)
    result = sndr(tone(length, 0.5 * 10 ** (-3 / 20)), FS, FIN, BAND,
                  full_scale=0.5)
    assert result.signal_dbfs == pytest.approx(-3, abs=0.01)


def test_parseval():
    length = 1000
    record = np.random.default_rng(3).normal(0, 0.2, length)
    for window in ("hann", "blackmanharris"):
        total = np.sum(power_spectrum(record, window))
        assert total == pytest.approx(np.mean(record ** 2), rel=0.1)


def test_bit_stream_levels_agree():
    # first-order modulation of a -6 dBFS tone
    length = 2000
    u = tone(length)
    bits = np.empty(length)
    state = 0.0
    for k in range(length):
        bits[k] = 1.0 if state >= 0 else -1.0
        state += u[k] - bits[k]
    bipolar = sndr(bits, FS, FIN, BAND)
    unipolar = sndr((bits + 1) / 2, FS, FIN, BAND)
    assert bipolar == unipolar
    assert bipolar.signal_dbfs == pytest.approx(-6.02, abs=0.1)
    assert 20 < bipolar.sndr_db < 60


# -----------------------------------------------------------------------------
# Faults
# -----------------------------------------------------------------------------

def test_tone_off_bin():
    with pytest.raises(MeasurementError, match="bin 10.5000"):
        sndr(tone(2000), FS, 21e3, BAND)


def test_tone_in_dc_leakage():
    with pytest.raises(MeasurementError, match="DC leakage"):
        sndr(tone(2000, frequency=8e3), FS, 8e3, BAND)


def test_tone_above_band():
    with pytest.raises(MeasurementError, match="above the band"):
        sndr(tone(2000, frequency=60e3), FS, 60e3, BAND)


def test_garbled_bits():
    bits = np.where(tone(2000) > 0, 1.0, -1.0)
    bits[5] = 0.0
    with pytest.raises(MeasurementError, match=r"other than \+/-1 or 0/1"):
        sndr(bits, FS, FIN, BAND)


def test_nan_in_record():
    record = tone(2000)
    record[100] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        sndr(record, FS, FIN, BAND)


def test_unknown_window():
    with pytest.raises(MeasurementError, match="unknown window 'kaiser'"):
        sndr(tone(2000), FS, FIN, BAND, window="kaiser")


@pytest.mark.parametrize("level", [1.0, 0.0, -1.0])
def test_constant_stream_has_no_tone(level):
    with pytest.raises(MeasurementError, match="no tone above the noise floor"):
        sndr(np.full(2000, level), FS, FIN, BAND)


def test_alternating_stream_has_no_tone():
    bits = np.tile([1.0, 0.0], 1000)
    with pytest.raises(MeasurementError, match="no tone above the noise floor"):
        sndr(bits, FS, FIN, BAND)


def test_noise_alone_has_no_tone():
    record = np.random.default_rng(11).normal(0, 0.1, 2000)
    with pytest.raises(MeasurementError, match="no tone above the noise floor"):
        sndr(record, FS, FIN, BAND)


@pytest.mark.parametrize("over_db, found", [(20.0, True), (3.0, False)])
def test_tone_margin_over_floor(over_db, found):
    # tone lobe (5 hann bins) against the noise of as many bins
    length = 40000
    noise = np.random.default_rng(5).normal(0, 0.01, length)
    per_bin = 2 * 0.01 ** 2 / length
    amplitude = np.sqrt(2 * 5 * per_bin * 10 ** (over_db / 10))
    record = tone(length, amplitude) + noise
    if found:
        assert sndr(record, FS, FIN, BAND).signal_dbfs < -30
    else:
        with pytest.raises(MeasurementError, match="no tone"):
            sndr(record, FS, FIN, BAND)
