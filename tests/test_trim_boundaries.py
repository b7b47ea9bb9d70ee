# =============================================================================
# test_trim_boundaries.py  tests of the boundary sweep's scaled copies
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
# Coarse scales
# -----------------------------------------------------------------------------

def test_whole_bank_by_default():
    scales, whole_bank = trim_boundaries.coarse_scales({})
    assert whole_bank
    assert scales[0] == pytest.approx(0.66) and scales[-1] == pytest.approx(1.42)
    assert len(scales) == 20


def test_narrowed_range_keeps_the_step():
    scales, whole_bank = trim_boundaries.coarse_scales(
        {"SIGNOFF_SCALE_LOW": "0.86", "SIGNOFF_SCALE_HIGH": "1.14"})
    assert not whole_bank
    assert scales == pytest.approx([0.86 + 0.04 * step for step in range(8)])


def test_uneven_range_takes_a_smaller_step():
    scales, _ = trim_boundaries.coarse_scales({"SIGNOFF_SCALE_LOW": "1.0", "SIGNOFF_SCALE_HIGH": "1.1"})
    assert scales == pytest.approx([1.0, 1.0 + 0.1 / 3, 1.0 + 0.2 / 3, 1.1])


# -----------------------------------------------------------------------------
# Files of the trim bench
# -----------------------------------------------------------------------------

BENCH_SOURCE = """DECKS = ("search.spice", 'ac.spice')
GIVEN = {"header.spice": 1, "cells.spice": 2}
"""

REPLICA = """* replica
XC1 VSS vc sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48 $ cell
.include parts.spice
"""


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    for folder in ("benches", "spice", "divreso", "rtl"):
        (root / folder).mkdir(parents=True)
    (root / "benches" / "trim.py").write_text(BENCH_SOURCE)
    (root / "benches" / "search.spice").write_text(
        "search\n.include header.spice\n.include cells.spice\n"
        ".include ../spice/replica.spice\n.include sources.spice\n")
    (root / "benches" / "ac.spice").write_text(
        "ac\n.include header.spice\n.include \"sources.spice\"\n.include /abs/kit.spice\n")
    (root / "benches" / "sources.spice").write_text("vsup vdd 0 1.8\n")
    (root / "benches" / "unused.spice").write_text("XC9 a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n")
    (root / "spice" / "replica.spice").write_text(REPLICA)
    (root / "spice" / "parts.spice").write_text(".include replica.spice\n")
    return root


def test_bench_files_follow_the_includes(project):
    assert trim_boundaries.bench_files(project) == [
        Path("benches/ac.spice"), Path("benches/search.spice"), Path("benches/sources.spice"),
        Path("spice/parts.spice"), Path("spice/replica.spice")]


def test_real_trim_bench_reads_its_decks():
    files = trim_boundaries.bench_files(trim_boundaries.ROOT)
    for name in ("benches/trim_search.spice", "benches/trim_ac.spice", "spice/replica.spice"):
        assert Path(name) in files
    assert all((trim_boundaries.ROOT / name).is_file() for name in files)


def test_copy_scales_plates_and_keeps_decks(project, tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("X5 SUMN vxn sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n")
    folder = tmp_path / "run"
    copy, cells = trim_boundaries.scaled_copy(folder, netlist, 4.0, root=project)

    assert "w=18.9600 l=18.9600 $ cell" in (copy / "spice" / "replica.spice").read_text()
    assert "l=20.0000 w=20.0000" in cells.read_text()
    for name in ("benches/trim.py", "benches/search.spice", "benches/ac.spice",
                 "benches/sources.spice", "spice/parts.spice"):
        assert (copy / name).read_text() == (project / name).read_text()
    assert not (copy / "benches" / "unused.spice").exists()
    assert (copy / "divreso").resolve() == (project / "divreso").resolve()
    assert (copy / "rtl").is_symlink()


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("given", [
    {"SIGNOFF_SCALE_LOW": "0.9"},
    {"SIGNOFF_SCALE_LOW": "0.9", "SIGNOFF_SCALE_HIGH": "1,1"},
    {"SIGNOFF_SCALE_LOW": "1.1", "SIGNOFF_SCALE_HIGH": "0.9"},
    {"SIGNOFF_SCALE_LOW": "0", "SIGNOFF_SCALE_HIGH": "1.2"},
])
def test_garbled_range_fails(given):
    with pytest.raises(SystemExit):
        trim_boundaries.coarse_scales(given)


def test_missing_include_fails(project):
    (project / "benches" / "sources.spice").unlink()
    with pytest.raises(SystemExit):
        trim_boundaries.bench_files(project)


def test_include_outside_the_project_fails(project):
    (project / "benches" / "sources.spice").write_text(".include ../../outside.spice\n")
    (project.parent / "outside.spice").write_text("* outside\n")
    with pytest.raises(SystemExit):
        trim_boundaries.bench_files(project)


def test_bench_without_decks_fails(project):
    (project / "benches" / "trim.py").write_text('GIVEN = ("header.spice", "cells.spice")\n')
    with pytest.raises(SystemExit):
        trim_boundaries.bench_files(project)


def test_copy_without_plates_in_netlist_fails(project, tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("R1 a b 1k\n")
    with pytest.raises(SystemExit):
        trim_boundaries.scaled_copy(tmp_path / "run", netlist, 1.2, root=project)


def test_plate_without_length_fails():
    with pytest.raises(SystemExit):
        trim_boundaries.scale_plates("xc1 a b sky130_fd_pr__cap_mim_m3_1 w=4", 2.0)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        trim_boundaries.main()
    assert stop.value.code == 1
