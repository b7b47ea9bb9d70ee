# =============================================================================
# test_datasheet.py  result tables of the datasheet
# =============================================================================

import pytest

from divreso import datasheet

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "slow_cold"
[[spec]]
name   = "power"
figure = "modulator.power_uw"
max    = 220
unit   = "uW"
[[spec]]
name   = "sndr_peak"
figure = "model.sndr_db"
min    = 64
unit   = "dB"
"""

CONFIG = """
include = "signoff/unit.limits.toml"
[[spec]]
name    = "tau"
figure  = "trim.tau_error_pct"
min     = -6
max     = 6
samples = 3
"""

VALUES = """row,where,value,unit,netlist
power,tt,117.4,uW,extracted
sndr_peak,tt,66.1,dB,extracted
sndr_peak,slow_cold,65.2,dB,extracted
tau,tt sample 1,2.1,%,extracted
tau,tt sample 2,-1.5,%,extracted
tau,tt sample 3,0.4,%,extracted
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "unit.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "unit.toml").write_text(CONFIG)
    (tmp_path / "out" / "unit" / "spec").mkdir(parents=True)
    (tmp_path / "out" / "unit" / "spec" / "values.csv").write_text(VALUES)
    return tmp_path


def table(project):
    corners, rows = datasheet.read_config(project / "signoff" / "unit.toml")
    values = datasheet.read_values(project / "out" / "unit" / "spec" / "values.csv")
    return datasheet.config_table("unit", corners, rows, values)


def test_rows_and_corners(project):
    header, body = table(project)
    assert header == ["Row", "Limit", "Unit", "tt", "slow_cold", "Source"]
    rows = {cells[0]: cells for cells in body}
    assert rows["power"][1:] == ["≤ 220", "uW", "117.4", "not run", "extracted"]
    # a model row says model whatever netlist fed its block runs
    assert rows["sndr_peak"][3:] == ["66.1", "65.2", "model"]
    # samples give their range, smallest first, whatever their order
    assert rows["tau"][1] == "≥ -6, ≤ 6"
    assert rows["tau"][3] == "-1.5 to 2.1 (3)"


def test_missing_values_fail(project):
    (project / "out" / "unit" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.MeasurementError):
        table(project)


def test_garbled_value_fails(project):
    path = project / "out" / "unit" / "spec" / "values.csv"
    path.write_text(VALUES.replace("117.4", "lots"))
    with pytest.raises(datasheet.MeasurementError):
        table(project)


def test_wrong_columns_fail(project):
    path = project / "out" / "unit" / "spec" / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(datasheet.MeasurementError):
        table(project)
