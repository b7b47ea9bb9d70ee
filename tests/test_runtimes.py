# =============================================================================
# test_runtimes.py  tests of the run-time summary
# =============================================================================

import json
import os
import re

import pytest

from divreso import MeasurementError
from divreso.runtimes import main, summary


def write_command(folder, name, start, end):
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start, start))
    if end is not None:
        log = folder / f"{name}.log"
        log.write_text("done\n")
        os.utime(log, (end, end))


def write_report(folder, checks=None):
    folder.mkdir(parents=True, exist_ok=True)
    checks = checks or {"spec": {"status": "pass", "seconds": 300.0}}
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))


def make_tree(root, first=10, second=30):
    config = root / "divreso"
    write_report(config)
    write_command(config / "spec" / "trim" / "tt_sample_1", "command", 1000, 1000 + first)
    write_command(config / "spec" / "trim" / "tt_sample_2", "command", 1000, 1000 + second)
    bench = config / "spec" / "modulator" / "tt"
    write_command(bench, "run", 2000, 2250)
    write_command(bench, "post", 2250, 2252)
    # 2,000 clocks at 4 MHz
    (bench / "modulator.dat").write_text(
        " time dout\n 0.0 0.0\n 2.5e-7 1.8\n 5.0e-4 0.0\n")
    return config


def row(text, bench, corner):
    found = re.search(rf"^divreso\s+{bench}\s+{corner}\s+(\d+)\s+(\S+)\s+(\S+)$", text, re.M)
    assert found, text
    return int(found[1]), float(found[2]), float(found[3])


@pytest.mark.parametrize("first, second", [(10, 30), (30, 10)])
def test_known_times(tmp_path, first, second):
    make_tree(tmp_path, first, second)
    text = summary(tmp_path, ["divreso"])
    assert row(text, "trim", "tt") == (2, 40.0, 30.0)
    assert row(text, "modulator", "tt") == (1, 252.0, 252.0)
    # the deck alone, 250 s over 2,000 clocks
    assert "divreso tt: 2000 clocks in 250 s, 0.125 s a clock" in text
    assert "divreso spec: 300 s" in text
    # 10 + 30 + 250 + 2 s
    assert "Total of the bench runs: 4.9 core-minutes in 3 runs" in text


def test_fault_runs_are_counted(tmp_path):
    config = make_tree(tmp_path)
    write_command(config / "fault_pm" / "spec" / "loopgain" / "tt", "run", 0, 60)
    text = summary(tmp_path, ["divreso"])
    assert row(text, "fault_pm/loopgain", "tt") == (1, 60.0, 60.0)
    assert "5.9 core-minutes in 4 runs" in text


def test_missing_log_fails(tmp_path):
    config = make_tree(tmp_path)
    write_command(config / "spec" / "noise" / "tt", "run", 0, None)
    with pytest.raises(MeasurementError, match="no end time"):
        summary(tmp_path, ["divreso"])
    assert main([str(tmp_path), "divreso"]) == 1


def test_log_older_than_command_fails(tmp_path):
    config = make_tree(tmp_path)
    write_command(config / "spec" / "noise" / "tt", "run", 100, 50)
    with pytest.raises(MeasurementError, match="before its command"):
        summary(tmp_path, ["divreso"])


def test_missing_report_fails(tmp_path):
    make_tree(tmp_path)
    with pytest.raises(MeasurementError, match="did not finish"):
        summary(tmp_path, ["divreso", "crossings"])


@pytest.mark.parametrize("text", ["{\"checks\": ", "[]", "{\"checks\": {\"spec\": {\"status\": \"pass\"}}}"])
def test_garbled_report_fails(tmp_path, text):
    config = make_tree(tmp_path)
    (config / "report.json").write_text(text)
    with pytest.raises(MeasurementError):
        summary(tmp_path, ["divreso"])


def test_spec_check_without_runs_fails(tmp_path):
    write_report(tmp_path / "crossings")
    with pytest.raises(MeasurementError, match="no run folder"):
        summary(tmp_path, ["crossings"])


@pytest.mark.parametrize("data", [None, "", " time dout\n 0.0 0.0\n 5.0e-4 x\n"])
def test_whole_circuit_without_record_fails(tmp_path, data):
    config = make_tree(tmp_path)
    record = config / "spec" / "modulator" / "tt" / "modulator.dat"
    if data is None:
        record.unlink()
    else:
        record.write_text(data)
    with pytest.raises(MeasurementError, match="modulator.dat"):
        summary(tmp_path, ["divreso"])
