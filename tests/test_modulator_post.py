# =============================================================================
# test_modulator_post.py  tests of the modulator bench figures
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from divreso.modulator_post import COLUMNS, main
from divreso.spectrum import sndr

ROOT = Path(__file__).resolve().parent.parent

FS = 4e6
PERIOD = 1 / FS
VDD = 1.8
RELEASE_CLOCK = 8
READY_CLOCK = RELEASE_CLOCK + 54
RECORD_CLOCK = RELEASE_CLOCK + 120
LAST_CLOCK = RECORD_CLOCK + 2000
AMPLITUDE = 0.354
DENSITY_FULL_SCALE = 0.75 * (1.3 - 0.5)

# constant pin currents in the record, and the power they make
PINS = {"vdd": (VDD, 95e-6), "vrefp": (1.3, 0.8e-6),
        "vrefn": (0.5, -0.8e-6), "iref": (0.62, 2e-6)}
POWER_UW = 1e6 * sum(v * i for v, i in PINS.values())

# the edges cross mid-rail half a nanosecond after the clock instant
EDGE = 1e-9
OFFSETS = np.array([0, EDGE, 5e-9, 6e-9, 0.3 * PERIOD, 0.5 * PERIOD,
                    0.5 * PERIOD + EDGE, 0.8 * PERIOD])


def second_order(level):
    first = second = 0.0
    bits = np.empty(level.size)
    for k, value in enumerate(level):
        bits[k] = 1.0 if second >= 0 else -1.0
        first += value - bits[k]
        second += first - bits[k]
    return bits


def input_voltage(t, fs=FS):
    return AMPLITUDE * np.sin(2 * np.pi * 20e3 * fs / FS * t + 0.2)


class Synthetic:
    """An ideal second-order modulator written as the bench would."""

    def __init__(self, stuck_until_us=13.5, excursion_end_us=20.0,
                 stop_clock=LAST_CLOCK + 2, fs=FS):
        period = 1 / fs
        offsets = OFFSETS * FS / fs
        clocks = np.arange(stop_clock)
        self.t = (clocks[:, None] * period + offsets[None, :]).ravel()
        t = self.t
        t_release = RELEASE_CLOCK * period
        clock_start = np.floor(t / period + 1e-9) * period
        phase = t - clock_start

        def step(at):
            return VDD * np.clip((t - at) / EDGE, 0, 1)

        self.columns = {"time": t}
        self.columns["rstn"] = step(t_release)
        self.columns["ready"] = step(READY_CLOCK * period)
        self.columns["clk"] = VDD * np.where(
            phase < 0.5 * period, np.clip(phase / EDGE, 0, 1),
            1 - np.clip((phase - 0.5 * period) / EDGE, 0, 1))

        # bit k is latched 5 ns after edge k and held for the period
        sample_times = (clocks + 0.6) * period + EDGE / 2
        self.bits = second_order(input_voltage(sample_times, fs)
                                 / DENSITY_FULL_SCALE)
        stuck = sample_times < t_release + stuck_until_us * 1e-6
        self.bits[stuck] = -1.0
        latched = np.floor((t - 5e-9) / period + 1e-9).astype(int)
        previous = self.bits[np.clip(latched, 0, None)]
        previous[latched < 0] = -1.0
        self.columns["dout"] = np.where(previous > 0, VDD, 0.0)

        # excursion crosses 0.6 V exactly at excursion_end_us
        t_ready = READY_CLOCK * period
        t_end = t_release + excursion_end_us * 1e-6
        slope = 0.3 / (t_end - t_ready)
        differential = 0.2 * np.sin(2 * np.pi * 20e3 * fs / FS * t)
        ramp = (t >= t_ready) & (t <= t_end + 1e-6)
        differential[ramp] = 0.9 - slope * (t[ramp] - t_ready)
        differential[t < t_ready] = 0.0
        differential[np.isclose(t, (RECORD_CLOCK - 20) * period)] = 0.55
        differential[np.isclose(t, (RECORD_CLOCK + 700) * period
                                + 0.3 * period)] = -0.5
        self.columns["outp"] = 0.9 + differential / 2
        self.columns["outn"] = 0.9 - differential / 2
        self.columns["inp"] = 0.9 + input_voltage(t, fs) / 2
        self.columns["inn"] = 0.9 - input_voltage(t, fs) / 2

        # calibration draws more before the record
        busy = t < RECORD_CLOCK * period - 1e-6
        for name, (voltage, current) in PINS.items():
            self.columns[f"{name}_pin"] = np.full(t.size, voltage)
            self.columns[f"i_{name}"] = np.where(busy, 3 * current, current)

    def record_bits(self, shift=0):
        return self.bits[RECORD_CLOCK + shift:LAST_CLOCK + shift]

    def write(self, folder, drop=()):
        names = [name for name in COLUMNS if name not in drop]
        table = np.column_stack([self.columns[name] for name in names])
        path = Path(folder) / "modulator.dat"
        header = "".join(f" {name:<16}" for name in names)
        np.savetxt(path, table, fmt=" %.8e", delimiter=" ", header=header,
                   comments="")
        return path


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


def run(folder, capsys, monkeypatch, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(list(arguments))
    output = capsys.readouterr()
    return code, figures(output.out), output.err


@pytest.fixture(scope="module")
def nominal():
    return Synthetic()


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_figures(nominal, tmp_path, capsys, monkeypatch):
    nominal.write(tmp_path)
    code, values, errors = run(tmp_path, capsys, monkeypatch)
    assert code == 0, errors
    assert list(values) == ["ready_us", "t_valid_us", "t_valid_clk",
                            "vout_pk", "power_uw", "power_norm_uw",
                            "sndr_db", "hd3_dbc"]
    # counted from the RSTN crossing, half an edge after the clock instant
    assert values["t_valid_us"] == pytest.approx(20.0 - EDGE / 2 * 1e6,
                                                 abs=1e-5)
    assert values["t_valid_clk"] == pytest.approx(4 * values["t_valid_us"])
    assert values["vout_pk"] == pytest.approx(0.5, abs=1e-6)
    assert values["power_uw"] == pytest.approx(POWER_UW, rel=1e-5)
    assert values["power_norm_uw"] == pytest.approx(POWER_UW, rel=1e-5)
    assert values["ready_us"] == pytest.approx(13.5, abs=1e-5)

    direct = sndr(nominal.record_bits(), FS, 20e3, 50e3)
    assert values["sndr_db"] == pytest.approx(direct.sndr_db, abs=1e-4)
    assert values["hd3_dbc"] == pytest.approx(direct.hd3_dbc, abs=1e-4)
    assert 50 < direct.sndr_db < 90

    # a record one clock late or early would read differently
    for shift in (-1, 1):
        moved = sndr(nominal.record_bits(shift), FS, 20e3, 50e3).sndr_db
        assert abs(moved - direct.sndr_db) > 1e-3


def test_density_settles_last(tmp_path, capsys, monkeypatch):
    Synthetic(stuck_until_us=25.0, excursion_end_us=16.0).write(tmp_path)
    code, values, errors = run(tmp_path, capsys, monkeypatch)
    assert code == 0, errors
    # the density instant is the centre of its first good window
    centre_us = 20 * PERIOD * 1e6
    assert (25.0 - 12 * PERIOD * 1e6 + centre_us <= values["t_valid_us"]
            <= 25.0 + centre_us)


def test_file_argument_and_defaults(nominal, tmp_path, capsys, monkeypatch):
    path = nominal.write(tmp_path)
    code, values, _ = run(tmp_path / "elsewhere", capsys, monkeypatch,
                          str(path), "--fs", "4e6", "--fin", "20e3",
                          "--nfft", "2000", "--settle-clocks", "120")
    assert code == 0
    assert values["ready_us"] == pytest.approx(13.5, abs=1e-5)


def test_short_run_at_8mhz(tmp_path, capsys, monkeypatch):
    # the same run in time scaled by half, with a record of 200 clocks
    last = RECORD_CLOCK + 200
    Synthetic(stuck_until_us=6.75, excursion_end_us=10.0, stop_clock=last + 2,
              fs=8e6).write(tmp_path)
    monkeypatch.setenv("SIGNOFF_FCLK", "8e6")
    monkeypatch.setenv("SIGNOFF_NREC", "200")
    code, values, errors = run(tmp_path, capsys, monkeypatch)
    assert code == 0, errors
    assert "short run" in errors
    assert "sndr_db" not in values and "hd3_dbc" not in values
    assert values["ready_us"] == pytest.approx(6.75, abs=1e-5)
    assert values["t_valid_us"] == pytest.approx(10.0 - EDGE / 2 * 1e6,
                                                 abs=1e-5)
    assert values["t_valid_clk"] == pytest.approx(8 * values["t_valid_us"])
    assert values["power_uw"] == pytest.approx(POWER_UW, rel=1e-5)
    assert values["power_norm_uw"] == pytest.approx(POWER_UW / 2, rel=1e-5)


def test_short_run_at_2mhz(tmp_path, capsys, monkeypatch):
    last = RECORD_CLOCK + 200
    Synthetic(stuck_until_us=27.0, excursion_end_us=40.0, stop_clock=last + 2,
              fs=2e6).write(tmp_path)
    monkeypatch.setenv("SIGNOFF_FCLK", "2e6")
    monkeypatch.setenv("SIGNOFF_NREC", "200")
    code, values, errors = run(tmp_path, capsys, monkeypatch)
    assert code == 0, errors
    assert values["t_valid_clk"] == pytest.approx(2 * values["t_valid_us"])
    assert values["t_valid_clk"] == pytest.approx(80.0, abs=1e-2)
    assert values["power_norm_uw"] == pytest.approx(2 * POWER_UW, rel=1e-5)


def test_garbled_parameter(nominal, tmp_path, capsys, monkeypatch):
    nominal.write(tmp_path)
    monkeypatch.setenv("SIGNOFF_NREC", "2e3x")
    with pytest.raises(SystemExit, match="SIGNOFF_NREC"):
        run(tmp_path, capsys, monkeypatch)
    monkeypatch.setenv("SIGNOFF_NREC", "200.5")
    with pytest.raises(SystemExit, match="not whole"):
        run(tmp_path, capsys, monkeypatch)


def test_command_line(nominal, tmp_path):
    nominal.write(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-m", "divreso.modulator_post"],
                            cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["power_uw"] == pytest.approx(POWER_UW,
                                                              rel=1e-5)


# -----------------------------------------------------------------------------
# Faults
# -----------------------------------------------------------------------------

def test_missing_column(nominal, tmp_path):
    nominal.write(tmp_path, drop=["i_iref"])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                       PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-m", "divreso.modulator_post"],
                            cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode != 0
    assert "missing column i_iref" in result.stderr
    assert result.stdout == ""


def test_missing_file(tmp_path, capsys, monkeypatch):
    code, values, errors = run(tmp_path, capsys, monkeypatch)
    assert code != 0
    assert "modulator.dat: file not found" in errors
    assert values == {}


def test_truncated_run(tmp_path, capsys, monkeypatch):
    Synthetic(stop_clock=LAST_CLOCK - 300).write(tmp_path)
    code, values, errors = run(tmp_path, capsys, monkeypatch)
    assert code != 0
    assert "truncated" in errors
    assert values == {}


def test_garbled_row(nominal, tmp_path, capsys, monkeypatch):
    path = nominal.write(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, values, errors = run(tmp_path, capsys, monkeypatch)
    assert code != 0
    assert "line 501" in errors
    assert values == {}


def test_wrong_clock(nominal, tmp_path, capsys, monkeypatch):
    nominal.write(tmp_path)
    code, values, errors = run(tmp_path, capsys, monkeypatch, "--fs", "2e6")
    assert code != 0
    assert "clk" in errors
    assert values == {}


def test_never_valid(tmp_path, capsys, monkeypatch):
    synthetic = Synthetic()
    synthetic.columns["outp"][-40:] = 1.3
    synthetic.columns["outn"][-40:] = 0.5
    synthetic.write(tmp_path)
    code, values, errors = run(tmp_path, capsys, monkeypatch)
    assert code != 0
    assert "t_valid_us" in errors and "end of the record" in errors
    assert values == {}


def test_tone_off_bin(nominal, tmp_path, capsys, monkeypatch):
    nominal.write(tmp_path)
    code, values, errors = run(tmp_path, capsys, monkeypatch, "--fin", "21e3")
    assert code != 0
    assert "sndr_db" in errors and "bin" in errors
    assert values == {}


def test_calibration_never_ran(tmp_path, capsys, monkeypatch):
    # READY low throughout, the loop held in reset, DOUT at a density of 0.5
    synthetic = Synthetic()
    synthetic.columns["ready"][:] = 0.0
    clock_count = np.floor(synthetic.t / PERIOD + 1e-9).astype(int)
    synthetic.columns["dout"] = np.where(clock_count % 2 == 0, VDD, 0.0)
    synthetic.columns["outp"][:] = 0.9
    synthetic.columns["outn"][:] = 0.9
    synthetic.write(tmp_path)
    code, values, errors = run(tmp_path, capsys, monkeypatch)
    assert code != 0
    assert "ready never rises" in errors
    assert values == {}


def test_ready_after_record_start(tmp_path, capsys, monkeypatch):
    synthetic = Synthetic()
    late = (RECORD_CLOCK + 10) * PERIOD
    synthetic.columns["ready"] = VDD * np.clip((synthetic.t - late) / EDGE, 0, 1)
    synthetic.write(tmp_path)
    code, values, errors = run(tmp_path, capsys, monkeypatch)
    assert code != 0
    assert "after the conversion record starts" in errors
    assert values == {}
