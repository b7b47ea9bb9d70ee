# =============================================================================
# test_datasheet.py  result tables of the datasheet
# =============================================================================

import math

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


# -----------------------------------------------------------------------------
# Rows at a parameter and figures by rate
# -----------------------------------------------------------------------------

RATE_VALUES = """row,where,value,unit,netlist
sndr_peak,tt,68.8,dB,extracted
sndr_peak,slow_cold,68.4,dB,extracted
sndr_peak_rates,tt fclk=2000000.0,69.7,dB,extracted
sndr_peak_rates,tt fclk=8000000.0,67.9,dB,extracted
sndr_peak_rates,slow_cold fclk=8000000.0,66.5,dB,extracted
power,tt,120.0,uW,extracted
power_rates,tt fclk=2000000.0 nrec=200.0,180.0,uW,extracted
power_rates,tt fclk=8000000.0 nrec=200.0,125.0,uW,extracted
opamp_ugbw,slow_cold,7.0,MHz,extracted
opamp_ugbw,fast_hot,6.0,MHz,extracted
rate_loop_crossing,fast_hot fclk=8000000.0,1.3,x fclk,extracted
reset_release,tt,16.0,us,extracted
reset_release_8m,slow_cold fclk=8000000.0 nrec=200.0,70.0,clocks,extracted
"""


def test_where_params():
    assert datasheet.where_params("tt fclk=8000000.0 nrec=200.0") == {"fclk": 8e6, "nrec": 200}
    assert datasheet.where_params("tt sample 3") == {}
    assert datasheet.where_params("tt, sigma of 20 samples") == {}
    assert datasheet.where_corner("slow_cold fclk=2000000.0") == "slow_cold"
    with pytest.raises(datasheet.MeasurementError):
        datasheet.where_params("tt fclk=fast")


def test_rows_at_a_parameter_split_by_setting(tmp_path):
    rows = [{"name": "sndr_peak_rates", "figure": "model.sndr_db", "min": 64, "unit": "dB",
             "at": {"fclk": [2e6, 8e6]}}]
    values = [("sndr_peak_rates", "tt fclk=2000000.0", 69.7, "dB", "extracted"),
              ("sndr_peak_rates", "tt fclk=8000000.0", 67.9, "dB", "extracted"),
              ("sndr_peak_rates", "tt", 50.0, "dB", "extracted")]
    _, body = datasheet.config_table("unit", [{"name": "tt"}], rows, values)
    assert [cells[0] for cells in body] == ["sndr_peak_rates (2 MHz)", "sndr_peak_rates (8 MHz)"]
    # each line holds its own rate only, never the value without a rate
    assert body[0][3] == "69.7" and body[1][3] == "67.9"


def test_rate_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(RATE_VALUES)
    header, body = datasheet.rate_table(datasheet.read_values(path))
    assert header == ["Figure", "2 MHz", "4 MHz", "8 MHz"]
    lines = {cells[0]: cells[1:] for cells in body}
    # the worst corner, in both orders of the corners
    assert lines["Peak SNDR, band fclk/80 (dB)"] == ["69.7", "68.4", "66.5"]
    # power back from its 4 MHz form: 180 uW x 2/4 and 125 uW x 8/4
    assert lines["Power at tt (uW)"] == ["90", "120", "250"]
    # 6 MHz at 4 MHz is 1.5 clocks; 8 MHz from its own row
    assert lines["Loop crossing over the clock"] == ["not run", "1.5", "1.3"]
    assert lines["Reset release (clocks)"] == ["not run", "64", "70"]
    assert lines["SNDR in 50 kHz at OSR 80 (dB)"][:2] == ["", ""]
    # Schreier: 68.4 + 10 log10(50 kHz / 120 uW) = 154.6 dB
    fom = lines["Schreier figure of merit (dB)"]
    assert float(fom[1]) == pytest.approx(154.6, abs=0.01)
    assert float(fom[2]) == pytest.approx(66.5 + 10 * math.log10(100e3 / 250e-6), abs=0.05)
