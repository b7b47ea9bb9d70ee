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
name    = "power"
figure  = "modulator.power_uw"
max     = 220
unit    = "uW"
corners = ["tt"]
[[spec]]
name   = "sndr_peak"
figure = "model.sndr_db"
min    = 64
unit   = "dB"
"""

CONFIG = """
include = "signoff/unit.limits.toml"
[[cell]]
name   = "core"
layout = "build/core.gds"
[[bench]]
name    = "trim"
command = "python3 trim.py"
cell    = ["core", "latch"]
[[bench]]
name = "modulator"
deck = "bench.spice"
[[spec]]
name      = "spread"
figure    = "offset.offset_mv"
max       = 0.5
unit      = "mV"
samples   = 20
statistic = "sigma"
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
spread,"tt, sigma of 20 samples",0.8,mV,schematic
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "unit.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "unit.toml").write_text(CONFIG)
    (tmp_path / "bench.spice").write_text("DIVRESO unit bench\n.include spice/top.spice\n")
    (tmp_path / "out" / "unit" / "spec").mkdir(parents=True)
    (tmp_path / "out" / "unit" / "spec" / "values.csv").write_text(VALUES)
    return tmp_path


def table(project):
    corners, rows = datasheet.read_config(project / "signoff" / "unit.toml")
    values = datasheet.read_values(project / "out" / "unit" / "spec" / "values.csv")
    drawn = datasheet.read_drawn(project / "signoff" / "unit.toml")
    return datasheet.config_table("unit", corners, rows, values, drawn)


def test_rows_and_corners(project):
    header, body = table(project)
    assert header == ["Row", "Limit", "Unit", "tt", "slow_cold", "Source"]
    rows = {cells[0]: cells for cells in body}
    # the deck does not name the drawn core, so its netlist label stands
    assert rows["power"][1:] == ["≤ 220", "uW", "117.4", "", "extracted"]
    # a statistic over samples is read at its corner
    assert rows["spread"][3:] == ["0.8", "not run", "schematic"]
    # a model row says model whatever netlist fed its block runs
    assert rows["sndr_peak"][3:] == ["66.1", "65.2", "model"]
    # samples give their range, smallest first, whatever their order
    assert rows["tau"][1] == "≥ -6, ≤ 6"
    assert rows["tau"][3] == "-1.5 to 2.1 (3)"
    # a command that lists the drawn core is extracted, whatever signoff's label
    assert rows["tau"][-1] == "extracted"


def test_schematic_label_stays_without_the_core(project):
    path = project / "out" / "unit" / "spec" / "values.csv"
    path.write_text(VALUES.replace("117.4,uW,extracted", "117.4,uW,schematic")
                    .replace("%,extracted", "%,schematic"))
    _, body = table(project)
    rows = {cells[0]: cells for cells in body}
    assert rows["power"][-1] == "schematic"
    assert rows["tau"][-1] == "extracted"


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


def test_parameter_table(tmp_path):
    for corner, r1 in (("tt", "5.67e5"), ("slow_cold", "6.1e5")):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "model_parameters.txt").write_text(
            f"# written by the bench\nr1_ohm = {r1}\nc1_f = 1e-11\n")
    header, body = datasheet.parameter_table(tmp_path, ["tt", "slow_cold"])
    assert header == ["Parameter", "tt", "slow_cold"]
    assert body == [["r1_ohm", "5.67e+05", "6.1e+05"], ["c1_f", "1e-11", "1e-11"]]


def test_parameter_table_faults_fail(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model_parameters.txt").write_text("r1_ohm = lots\n")
    with pytest.raises(datasheet.MeasurementError):
        datasheet.parameter_table(tmp_path, ["tt"])
    with pytest.raises(datasheet.MeasurementError):
        datasheet.parameter_table(tmp_path, ["slow_cold"])
