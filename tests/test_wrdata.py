# =============================================================================
# test_wrdata.py  tests of the wrdata reader
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from divreso import MeasurementError
from divreso.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"


# -----------------------------------------------------------------------------
# Files written by ngspice
# -----------------------------------------------------------------------------

def test_transient_columns():
    data = read_wrdata(CASES / "wrdata_tran.dat", ["time", "v(a)", "rstn"])
    assert list(data) == ["time", "v(a)", "v(b)", "rstn", "i(v1)"]
    assert data["time"].size == 5
    assert data["time"][1] == 1e-8

    # v(a) is a 1 kHz sine of 1 V
    expected = np.sin(2 * np.pi * 1e3 * data["time"])
    assert np.allclose(data["v(a)"], expected, rtol=1e-6, atol=1e-12)
    assert np.allclose(data["rstn"], 2 * data["v(b)"], rtol=1e-6)
    assert data["i(v1)"][2] == pytest.approx(-9.08313800e-08)


def test_ac_columns_are_complex():
    data = read_wrdata(CASES / "wrdata_ac.dat", ["frequency", "v(b)"])
    assert not np.iscomplexobj(data["frequency"])

    # 1 kOhm and 1 uF low-pass
    s = 2j * np.pi * data["frequency"]
    expected = 1 / (1 + s * 1e3 * 1e-6)
    assert np.allclose(data["v(b)"], expected, rtol=1e-6)
    assert np.allclose(data["v(a)"], 1)


# -----------------------------------------------------------------------------
# Faults
# -----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="nothere.dat: file not found"):
        read_wrdata(tmp_path / "nothere.dat")


def test_missing_column():
    with pytest.raises(MeasurementError, match="missing column dout"):
        read_wrdata(CASES / "wrdata_tran.dat", ["time", "dout"])


def test_non_numeric_row(tmp_path):
    path = write(tmp_path, "time v(x)\n0 1\n1e-9 oops\n2e-9 3\n")
    with pytest.raises(MeasurementError,
                       match=r"line 3: non-numeric value 'oops' in column v\(x\)"):
        read_wrdata(path)


def test_nan_value(tmp_path):
    path = write(tmp_path, "time v(x)\n0 1\n1e-9 nan\n")
    with pytest.raises(MeasurementError, match=r"line 3: .*column v\(x\)"):
        read_wrdata(path)


def test_short_row(tmp_path):
    path = write(tmp_path, "time a b\n0 1 2\n1e-9 3\n")
    with pytest.raises(MeasurementError, match="line 3: 2 values"):
        read_wrdata(path)


def test_one_row(tmp_path):
    path = write(tmp_path, "time a\n0 1\n")
    with pytest.raises(MeasurementError, match="1 data rows"):
        read_wrdata(path)


def test_no_header(tmp_path):
    path = write(tmp_path, "0 1\n1e-9 2\n")
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        read_wrdata(path)


def test_empty_file(tmp_path):
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(write(tmp_path, "\n"))


def test_second_data_set(tmp_path):
    path = write(tmp_path, "time a\n0 1\n1 2\n\n0 3\n1 4\n")
    with pytest.raises(MeasurementError, match="line 4: blank line"):
        read_wrdata(path)


def test_trailing_blank_lines(tmp_path):
    data = read_wrdata(write(tmp_path, "time a\n0 1\n1 2\n\n\n"))
    assert np.array_equal(data["a"], [1, 2])
