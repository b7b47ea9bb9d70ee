# =============================================================================
# test_rctrim.py  calibration logic bench, trim bench readers
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "rctrim.sv"
FAULT = ROOT / "tests" / "faults" / "fault_inverted_search.patch"


def load_bench(name):
    import importlib.util
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load_bench("logic")


def read_searches(log):
    return [(rate, float(factor), int(code), int(reference), int(clocks)) for rate, factor, code, reference, clocks in
            re.findall(r"^search rate (\d\d) factor (\S+) code (\d) reference (\d) clocks (\d+)$", log, re.M)]


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return logic.compile_bench(tmp_path_factory.mktemp("logic"))


def mutant(tmp_path, old, new):
    """A copy of the design with one deliberate test bug, compiled with the bench."""
    text = DESIGN.read_text()
    assert old in text
    design = tmp_path / "rctrim.sv"
    design.write_text(text.replace(old, new))
    return logic.compile_bench(tmp_path, [design, *logic.SOURCES[1:]])


# -----------------------------------------------------------------------------
# Calibration search in Icarus
# -----------------------------------------------------------------------------
# Codes worked out by hand from the replica constants: the search keeps code c
# while factor * (10 + c) < 3 us / (9 * 35.83 ns * ln(21/11)) = 14.387. The
# clock of each rate scales with its sub-banks, so the codes hold at every rate.
KNOWN_CODES = [(1.40, 0), (1.35, 0), (1.305, 1), (1.25, 1), (1.15, 2), (1.110, 2), (1.103, 3),
               (1.06, 3), (1.03, 3), (1.00, 4), (0.93, 5), (0.87, 6), (0.80, 7), (0.746, 7)]
RATES = {"00": 0, "01": 1, "10": 2}


@pytest.mark.parametrize("factor, code", KNOWN_CODES)
def test_search_ends_on_known_code(program, factor, code):
    log = logic.run_bench(program, f"+rcfactor={factor}")
    figures, _ = logic.read_figures(log)
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0, log
    assert read_searches(log) == [("01", factor, code, code, 54)]


@pytest.mark.parametrize("rate", ["00", "10"])
@pytest.mark.parametrize("factor, code", [(1.305, 1), (1.103, 3), (0.93, 5)])
def test_search_at_other_rates(program, rate, factor, code):
    log = logic.run_bench(program, f"+rcfactor={factor}", f"+rate={RATES[rate]}")
    figures, _ = logic.read_figures(log)
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0, log
    assert read_searches(log) == [(rate, factor, code, code, 54)]


def test_whole_bench_passes(program):
    log = logic.run_bench(program)
    figures, _ = logic.read_figures(log)
    assert figures == {"failures": 0, "unknown_outputs": 0, "rate_codes": 4, "rate_changes": 45}

    # every code at every rate, at least at its centre and on both sides of
    # its boundaries
    searches = read_searches(log)
    for rate in RATES:
        codes = [code for found, _, code, _, _ in searches if found == rate]
        assert len(codes) >= 25
        assert all(codes.count(code) >= 3 for code in range(8))

    # every rate to every other code, at five moments of a run
    changes = re.findall(r"^rate change (\d\d) to (\d\d) at clock (\d+) ready (\d) low after (\d+) clocks$",
                         log, re.M)
    assert len(changes) == 45
    assert len({(start, end) for start, end, *_ in changes}) == 9
    assert all(int(after) <= 4 for *_, after in changes)
    assert any(ready == "1" for *_, ready, _ in changes)
    assert re.search(r"^reserved code held \d+ clocks$", log, re.M)

    found = re.search(r"^resets (\d+) in a search (\d+) after ready (\d+) before the search (\d+) "
                      r"held (\d+) searches done (\d+)$", log, re.M)
    resets, in_search, after_ready, before_search, held, done = map(int, found.groups())
    assert resets == in_search + after_ready + before_search + held == 400
    assert in_search > 100 and after_ready > 50 and before_search > 0 and held > 20
    assert done > 50
    moves = re.search(r"^rate moves with reset low (\d+) with reset high (\d+)$", log, re.M)
    assert int(moves[1]) > 50 and int(moves[2]) > 20


def test_inverted_search_is_caught(tmp_path):
    assert FAULT.read_text().lower().startswith("deliberate test bug")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "rctrim.sv").write_text(DESIGN.read_text())
    subprocess.run(["git", "apply", str(FAULT)], cwd=tmp_path, check=True)
    sources = [tmp_path / "rtl" / "rctrim.sv", *logic.SOURCES[1:]]
    log = logic.run_bench(logic.compile_bench(tmp_path, sources), "+rcfactor=1.0")
    figures, reports = logic.read_figures(log)
    assert figures["failures"] > 0
    assert any("trial code" in line for line in reports["failures"])


def test_reset_without_ready_gives_unknown_outputs(tmp_path):
    # deliberate test bug: READY is left out of the reset
    program = mutant(tmp_path, "            ready      <= 1'b0;\n        end else if (halt) begin",
                     "        end else if (halt) begin")
    assert logic.read_figures(logic.run_bench(program, "+rcfactor=1.0"))[0]["unknown_outputs"] > 0


def test_rate_change_without_hold_is_caught(tmp_path):
    # deliberate test bug: a RATE change with RSTN high is ignored
    program = mutant(tmp_path, "assign halt = moved_sync[1] || (rate_taken == RATE_RESERVED);",
                     "assign halt = rate_taken == RATE_RESERVED;")
    figures, reports = logic.read_figures(logic.run_bench(program))
    assert figures["failures"] > 0
    assert any("into a hold" in line for line in reports["failures"])
    assert any("ready rose in a held run" in line for line in reports["failures"])


def test_reserved_code_without_hold_is_caught(tmp_path):
    # deliberate test bug: the reserved code starts a search
    program = mutant(tmp_path, "assign halt = moved_sync[1] || (rate_taken == RATE_RESERVED);",
                     "assign halt = moved_sync[1];")
    figures, reports = logic.read_figures(logic.run_bench(program))
    assert any("on the reserved code" in line for line in reports["failures"])


def test_enable_swap_is_caught(tmp_path):
    # deliberate test bug: EN2 decoded from the 8 MHz code
    program = mutant(tmp_path, "assign en2 = rate_used == RATE_2MHZ;", "assign en2 = rate_used == RATE_8MHZ;")
    log = logic.run_bench(program, "+rcfactor=1.0", "+rate=2")
    figures, reports = logic.read_figures(log)
    assert figures["failures"] > 0
    assert any("after ready" in line for line in reports["failures"])


def test_rate_taken_with_reset_high_is_caught(tmp_path):
    # deliberate test bug: the rate register loads at every clock
    program = mutant(tmp_path, "if (!run_n) rate_taken <= rate;", "rate_taken <= rate;")
    figures, reports = logic.read_figures(logic.run_bench(program))
    assert any("enables moved with RSTN high" in line for line in reports["failures"])


# -----------------------------------------------------------------------------
# Logic bench reader
# -----------------------------------------------------------------------------

LOGIC_LOG = """search rate 01 factor 1.00000 code 4 reference 4 clocks 54
FAIL code 101, reference 100, at 14126.000 ns, rate 01, factor 1.00000
reserved code held 74 clocks
rate change 00 to 11 at clock 12 ready 0 low after 0 clocks
resets 400 in a search 190 after ready 96 before the search 4 held 110 searches done 97
rate moves with reset low 135 with reset high 48
failures = 1
unknown_outputs = 0
rate_codes = 4
rate_changes = 45
tests/rtl/tb_rctrim.sv:634: $finish called at 8895625000 (1ps)
"""


def test_logic_figures_are_read():
    figures, reports = logic.read_figures(LOGIC_LOG)
    assert figures == {"failures": 1, "unknown_outputs": 0, "rate_codes": 4, "rate_changes": 45}
    assert reports["failures"] == ["FAIL code 101, reference 100, at 14126.000 ns, rate 01, factor 1.00000"]


@pytest.mark.parametrize("log", [
    LOGIC_LOG.replace("failures = 1\n", ""),
    LOGIC_LOG.replace("unknown_outputs = 0\n", ""),
    LOGIC_LOG.replace("rate_codes = 4\n", ""),
    LOGIC_LOG.replace("rate_changes = 45\n", ""),
    LOGIC_LOG.replace("failures = 1", "failures = x"),
    LOGIC_LOG.replace("failures = 1", "failures = "),
    LOGIC_LOG.replace("failures = 1", "failures = -1"),
    LOGIC_LOG.replace("failures = 1", "failures = 0"),
    LOGIC_LOG.replace("unknown_outputs = 0", "unknown_outputs = 2"),
    LOGIC_LOG.replace("rate_codes = 4", "rate_codes = four"),
    LOGIC_LOG + "failures = 1\n",
    LOGIC_LOG.replace("resets 400", "resets 4OO"),
    LOGIC_LOG.replace("rate change 00 to 11", "rate change 00 to 3"),
    LOGIC_LOG + "Segmentation fault\n",
    LOGIC_LOG.replace("reference 100,", "reference = 100,"),
    "",
])
def test_logic_log_faults_fail(log):
    with pytest.raises(SystemExit):
        logic.read_figures(log)


def test_logic_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(SystemExit):
        logic.compile_bench(tmp_path, [broken])


def test_logic_run_error_fails(tmp_path):
    stopped = tmp_path / "stopped.sv"
    stopped.write_text("module stopped;\n  initial $fatal(1, \"stopped\");\nendmodule\n")
    with pytest.raises(SystemExit):
        logic.run_bench(logic.compile_bench(tmp_path, [stopped]))


def test_logic_bench_prints_its_figures(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout == "failures = 0\nunknown_outputs = 0\nrate_codes = 4\nrate_changes = 45\n"
    assert (tmp_path / "logic.log").exists()


# -----------------------------------------------------------------------------
# Trim bench readers
# -----------------------------------------------------------------------------

def load_trim_bench():
    return load_bench("trim")


SEARCH_LOG = """bit2                =  1.800000e+00
bit1                =  3.100000e-09
bit0                =  1.799900e+00
search clock 2.5E-07 enables 4
search code 5 ready 1.42500E-05
"""


def test_search_code_is_read():
    assert load_trim_bench().read_search(SEARCH_LOG, 1.8, 4e6) == 5


def test_search_at_8mhz_is_read():
    log = SEARCH_LOG.replace("2.5E-07 enables 4", "1.25E-07 enables 1").replace("1.42500E-05", "7.25E-06")
    assert load_trim_bench().read_search(log, 1.8, 8e6) == 5


@pytest.mark.parametrize("log, fclk", [
    (SEARCH_LOG.replace("search code 5 ready 1.42500E-05", "search code 5 ready "), 4e6),
    (SEARCH_LOG.replace("1.42500E-05", "2.0E-04"), 4e6),
    (SEARCH_LOG.replace("bit1                =  3.100000e-09", "bit1                =  9.000000e-01"), 4e6),
    (SEARCH_LOG.replace("bit0                =  1.799900e+00\n", ""), 4e6),
    (SEARCH_LOG.replace("search clock 2.5E-07 enables 4\n", ""), 4e6),
    (SEARCH_LOG.replace("enables 4", "enables 6"), 4e6),
    (SEARCH_LOG.replace("enables 4", "enables x"), 4e6),
    # a 4 MHz search read as one at 2 or 8 MHz
    (SEARCH_LOG, 2e6),
    (SEARCH_LOG, 8e6),
    ("", 4e6),
])
def test_search_log_faults_fail(log, fclk):
    with pytest.raises(SystemExit):
        load_trim_bench().read_search(log, 1.8, fclk)


@pytest.mark.parametrize("fclk, bits", [(2e6, 0b110), (4e6, 0b100), (8e6, 0b001)])
def test_enables_of_each_rate(fclk, bits):
    assert load_trim_bench().enables(fclk) == bits


@pytest.mark.parametrize("text, fclk", [(None, 4e6), ("2000000.0", 2e6), ("8e6", 8e6)])
def test_rate_is_read(monkeypatch, text, fclk):
    if text is None:
        monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_FCLK", text)
    assert load_trim_bench().rate() == fclk


@pytest.mark.parametrize("text", ["", "fast", "4", "-4e6", "nan", "4e9", "3e6", "4.1e6"])
def test_bad_rate_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_FCLK", text)
    with pytest.raises(SystemExit):
        load_trim_bench().rate()


# -----------------------------------------------------------------------------
# Deck files
# -----------------------------------------------------------------------------
DECKS = sorted(path.name for path in (ROOT / "benches").glob("*.spice")
               if path.read_text().startswith("DIVRESO ") and path.name.startswith(("trim_", "model_")))


def test_every_deck_file_is_filled(tmp_path):
    # the decks that the two benches read, each with its own placeholders
    assert DECKS == ["model_amp_ac.spice", "model_amp_dc.spice", "model_comparator.spice", "model_dac.spice",
                     "model_network.spice", "model_noise.spice", "trim_ac.spice", "trim_search.spice"]
    bench = load_trim_bench()
    for name in DECKS:
        deck = bench.fill_deck(name, tmp_path, tmp_path / "h.spice", tmp_path / "c.spice", {"fclk": "8e6"})
        text = deck.read_text()
        assert f'.include "{tmp_path / "h.spice"}"' in text
        assert f'.include "{tmp_path / "c.spice"}"' in text
        assert ".param fclk = 8e6" in text
        for line in text.splitlines():
            if line.startswith(".include"):
                assert Path(line.split('"')[1]).is_absolute()
                if not line.endswith(('h.spice"', 'c.spice"')):
                    assert Path(line.split('"')[1]).is_file(), line
        # the default comes before the header, so a row's own fclk takes over
        assert text.index(".param fclk") < text.index(f'.include "{tmp_path / "h.spice"}"')


def test_deck_parameters_are_filled(tmp_path):
    bench = load_trim_bench()
    deck = bench.fill_deck("trim_ac.spice", tmp_path, "/h.spice", "/c.spice",
                           {"fclk": "2e6", "trim_code": "6", "reset_code": "3"})
    parameters = dict(re.findall(r"^\.param (\w+) = (\S+)$", deck.read_text(), re.M))
    assert (parameters["fclk"], parameters["trim_code"], parameters["reset_code"]) == ("2e6", "6", "3")


def test_deck_fill_faults_fail(tmp_path):
    bench = load_trim_bench()
    with pytest.raises(SystemExit):
        bench.fill_deck("trim_search.spice", tmp_path, "/h.spice", "/c.spice", {"trim_code": "4"})
    with pytest.raises(SystemExit):
        bench.fill_deck("absent.spice", tmp_path, "/h.spice", "/c.spice", {})
    # a deck without the sign-off netlist
    (bench.BENCHES / "test_no_cells.spice").unlink(missing_ok=True)
    try:
        broken = bench.BENCHES / "test_no_cells.spice"
        broken.write_text("title\n.param fclk = 4e6\n.include header.spice\n.end\n")
        with pytest.raises(SystemExit):
            bench.fill_deck(broken.name, tmp_path, "/h.spice", "/c.spice", {"fclk": "4e6"})
        # a placeholder given twice
        broken.write_text("title\n.param fclk = 4e6\n.param fclk = 2e6\n.include header.spice\n"
                          ".include cells.spice\n.end\n")
        with pytest.raises(SystemExit):
            bench.fill_deck(broken.name, tmp_path, "/h.spice", "/c.spice", {"fclk": "4e6"})
    finally:
        broken.unlink(missing_ok=True)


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
