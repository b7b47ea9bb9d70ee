# =============================================================================
# test_trim_boundaries.py  tests of the plate scaling for the boundary sweep
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "trim_boundaries.py"
SPEC = importlib.util.spec_from_file_location("trim_boundaries", BENCH)
trim_boundaries = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_boundaries)

BANK = """XCF1 A B sky130_fd_pr__cap_mim_m3_1 w=13.62 l=13.62 $ fixed part
XC0_1 A N1 sky130_fd_pr__cap_mim_m3_1 w=10 l=20
XR1 A B VSS sky130_fd_pr__res_high_po w=0.69 l=199.5
XN1 N1 T0 B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
"""


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_scale_four_doubles_both_sides():
    lines = trim_boundaries.scale_plates(BANK, 4.0).splitlines()
    assert "w=27.2400 l=27.2400 $ fixed part" in lines[0]
    assert "w=20.0000 l=40.0000" in lines[1]


def test_area_follows_the_scale():
    scaled = trim_boundaries.scale_plates(BANK, 0.81).splitlines()[1]
    width = float(scaled.split("w=")[1].split()[0])
    length = float(scaled.split("l=")[1].split()[0])
    assert width * length == pytest.approx(0.81 * 200, rel=1e-4)


def test_other_devices_untouched():
    lines = trim_boundaries.scale_plates(BANK, 1.3).splitlines()
    assert lines[2] == BANK.splitlines()[2]
    assert lines[3] == BANK.splitlines()[3]


def test_extracted_order_scales_both_sides():
    line = "X5 SUMN vxn sky130_fd_pr__cap_mim_m3_1 l=13.62 w=10"
    assert trim_boundaries.scale_plates(line, 4.0) == \
        "X5 SUMN vxn sky130_fd_pr__cap_mim_m3_1 l=27.2400 w=20.0000"


def test_comment_sizes_untouched():
    line = "xc1 VSS vc sky130_fd_pr__cap_mim_m3_1 w=4 l=9 ; not w=5 l=5"
    assert trim_boundaries.scale_plates(line, 4.0).endswith("w=8.0000 l=18.0000 ; not w=5 l=5")


def test_unit_scale_keeps_values():
    assert "w=13.6200 l=13.6200" in trim_boundaries.scale_plates(BANK, 1.0)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_plate_without_length_fails():
    with pytest.raises(SystemExit):
        trim_boundaries.scale_plates("xc1 a b sky130_fd_pr__cap_mim_m3_1 w=4", 2.0)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        trim_boundaries.main()
    assert stop.value.code == 1
