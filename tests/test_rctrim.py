# =============================================================================
# test_rctrim.py  calibration search in Icarus, trim bench readers
# =============================================================================

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "rctrim.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_rctrim.sv"

FILTER_FIXED = 0.797
BANK_STEP = 0.070

# RC factors: nominal, a near tie, both ends of the range, then the centre of
# every filter code so that each reachable code is seen once
FACTORS = [1.00, 1.03, 0.746, 1.305] + [round(1.0 / (FILTER_FIXED + BANK_STEP * code), 4) for code in range(8)]


def nearest_code(factor):
    return min(range(8), key=lambda code: abs(FILTER_FIXED + BANK_STEP * code - 1.0 / factor))


def compile_bench(design, folder):
    program = folder / "tb_rctrim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(design), str(BENCH)],
                   check=True, capture_output=True, text=True)
    return program


def run_bench(program, factor):
    return subprocess.run(["vvp", "-n", str(program), f"+rcfactor={factor}"],
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return compile_bench(DESIGN, tmp_path_factory.mktemp("rctrim"))


@pytest.mark.parametrize("factor", FACTORS)
def test_search_ends_on_nearest_filter_code(program, factor):
    done = run_bench(program, factor)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "FAIL" not in done.stdout
    assert "PASS" in done.stdout
    found = re.search(r"code (\d+) expected (\d+) clocks (\d+) failures (\d+)", done.stdout)
    assert found, done.stdout
    code, expected, clocks, failures = map(int, found.groups())
    assert expected == nearest_code(factor)
    assert code == expected
    assert clocks == 54
    assert failures == 0


def test_bench_catches_inverted_comparison(tmp_path):
    inverted = tmp_path / "rctrim_inverted.sv"
    text = DESIGN.read_text()
    assert "if (!dec) trim" in text
    inverted.write_text("// deliberate test bug: the comparison is inverted\n" + text.replace("if (!dec) trim", "if (dec) trim"))
    done = run_bench(compile_bench(inverted, tmp_path), 1.0)
    assert done.returncode != 0
    assert "FAIL" in done.stdout


# -----------------------------------------------------------------------------
# Trim bench readers
# -----------------------------------------------------------------------------

def load_trim_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SEARCH_LOG = """bit2                =  1.800000e+00
bit1                =  3.100000e-09
bit0                =  1.799900e+00
search code 5 ready 1.42500E-05
"""


def test_search_code_is_read():
    assert load_trim_bench().read_search(SEARCH_LOG, 1.8) == 5


@pytest.mark.parametrize("log", [
    SEARCH_LOG.replace("search code 5 ready 1.42500E-05", "search code 5 ready "),
    SEARCH_LOG.replace("1.42500E-05", "2.0E-04"),
    SEARCH_LOG.replace("bit1                =  3.100000e-09", "bit1                =  9.000000e-01"),
    SEARCH_LOG.replace("bit0                =  1.799900e+00\n", ""),
    "",
])
def test_search_log_faults_fail(log):
    with pytest.raises(SystemExit):
        load_trim_bench().read_search(log, 1.8)


def resonator_response(f0_hz, q, freq_hz):
    s = 2j * np.pi * freq_hz
    w0 = 2 * np.pi * f0_hz
    return (4 * s ** 2 + 3e5 * s + 2e10) / (s * (s ** 2 + w0 / q * s + w0 ** 2))


def write_ac(path, freq_hz, response):
    """An AC file as wrdata writes it with wr_singlescale and wr_vecnames."""
    rows = [f" {f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(freq_hz, response)]
    path.write_text(" frequency vout vout\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("f0_hz, q", [(31.0e3, 20.0), (38.73e3, -8.0), (48.0e3, 60.0)])
def test_resonance_is_read(tmp_path, f0_hz, q):
    freq = np.logspace(np.log10(2e3), np.log10(5e5), 145)
    path = write_ac(tmp_path / "ac.dat", freq, resonator_response(f0_hz, q, freq))
    resonance = load_trim_bench().read_resonance(path)
    assert resonance.f0_hz == pytest.approx(f0_hz, rel=1e-3)
    assert resonance.q == pytest.approx(q, rel=1e-2)


def test_resonance_faults_fail(tmp_path):
    bench = load_trim_bench()
    with pytest.raises(SystemExit):
        bench.read_resonance(tmp_path / "absent.dat")

    # a real column where the complex response belongs
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency vout\n" + "".join(f" {f:.6e} 1.0\n" for f in np.logspace(3, 5, 50)))
    with pytest.raises(SystemExit):
        bench.read_resonance(garbled)

    # too short a sweep
    freq = np.logspace(4, 5, 8)
    short = write_ac(tmp_path / "short.dat", freq, resonator_response(38.73e3, 20.0, freq))
    with pytest.raises(SystemExit):
        bench.read_resonance(short)

    # the vector is named otherwise
    freq = np.logspace(3, 5.7, 100)
    other = write_ac(tmp_path / "other.dat", freq, resonator_response(38.73e3, 20.0, freq))
    other.write_text(other.read_text().replace("vout vout", "v(outp) v(outp)", 1))
    with pytest.raises(SystemExit):
        bench.read_resonance(other)


def test_witness_is_read():
    assert load_trim_bench().read_witness("witness 9.4355374e+04\n", "search") == pytest.approx(94355.374)


@pytest.mark.parametrize("log", ["", "witness \n", "witness nan\n", "witness -3\n"])
def test_witness_faults_fail(log):
    with pytest.raises(SystemExit):
        load_trim_bench().read_witness(log, "search")
