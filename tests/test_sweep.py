# =============================================================================
# test_sweep.py  tests of the corner sweeps, plots and record
# =============================================================================

import struct
from pathlib import Path

import numpy as np
import pytest

from divreso import MeasurementError, model_sim, sweep
from divreso.spectrum import sndr

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
CORNERS = ["tt", "slow_cold", "fast_hot"]
FS = 4e6
BAND = 50e3
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# SNDR of the fake sweep is the level plus this, by corner, up to -1 dBFS
HEADROOM_DB = {"tt": 75.0, "slow_cold": 73.0, "fast_hot": 71.0}


def values_text(rows):
    return "row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in rows)


def tau_rows(trimmed, untrimmed, corners=CORNERS):
    rows = [("sndr_peak", corner, 68.0, "dB") for corner in corners]
    for corner in corners:
        rows += [("tau_trimmed", f"{corner} sample {n + 1}", value, "%")
                 for n, value in enumerate(trimmed[corner])]
        rows += [("tau_untrimmed", f"{corner} sample {n + 1}", value, "%")
                 for n, value in enumerate(untrimmed[corner])]
    return rows


def full_samples():
    trimmed = {corner: np.linspace(-1, 1, 20) + offset
               for corner, offset in zip(CORNERS, (2.0, -2.0, 1.0))}
    untrimmed = {corner: np.linspace(-0.2, 0.2, 20) + offset
                 for corner, offset in zip(CORNERS, (2.0, 27.7, -20.3))}
    return trimmed, untrimmed


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == PNG_SIGNATURE
    return struct.unpack(">II", header[16:24])


def sigma_delta_bits(level_dbfs, clocks, tone_hz):
    """First-order single-bit modulator of a sine, +/-1 full scale."""
    amplitude = 10 ** (level_dbfs / 20)
    signal = amplitude * np.sin(2 * np.pi * tone_hz * np.arange(clocks) / FS)
    bits = np.empty(clocks)
    state = 0.0
    for n, value in enumerate(signal):
        bits[n] = 1.0 if state >= 0 else -1.0
        state += value - bits[n]
    return bits


def fake_sweep(params, levels_dbfs=model_sim.SWEEP_LEVELS_DBFS,
               tones_hz=model_sim.SWEEP_TONES_HZ, clocks=model_sim.RECORD_CLOCKS,
               seed=1, binary=None):
    corner = Path(params).parent.name
    levels = np.asarray(levels_dbfs, dtype=float)
    stable = levels < 0
    level_sndr = np.where(stable, levels + HEADROOM_DB[corner], np.nan)
    tones = np.array([model_sim.coherent_tone(tone, clocks, FS) for tone in tones_hz])
    tone_sndr = np.full(tones.size, HEADROOM_DB[corner] - 6)
    tone_sndr[-1] = np.nan
    return {"level_dbfs": levels, "level_sndr_db": level_sndr,
            "level_vout_pk": np.full(levels.size, 0.3), "level_stable": stable,
            "tone_hz": tones, "tone_sndr_db": tone_sndr}


@pytest.fixture
def fake_model(monkeypatch):
    """Model runs replaced by the fake sweep and a synthetic -3 dBFS record."""
    def fake_record(binary, params, clocks, seed, amplitude_v=0.0, fin_hz=0.0, **_):
        level = 20 * np.log10(amplitude_v / model_sim.FULL_SCALE_V)
        return model_sim.ToneRecord(sigma_delta_bits(level, clocks, fin_hz), 0.3, -1)

    monkeypatch.setattr(model_sim, "build", lambda folder=None: Path("model-binary"))
    monkeypatch.setattr(model_sim, "model_parameters",
                        lambda binary, params: {"fs_hz": FS, "band_hz": BAND})
    monkeypatch.setattr(model_sim, "sweep", fake_sweep)
    monkeypatch.setattr(model_sim, "tone_record", fake_record)


def signoff_tree(root, corners=CORNERS, values=None):
    spec = root / "signoff" / "divreso" / "spec"
    for corner in corners:
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_parameters.txt").write_text(NOMINAL.read_text())
    spec.mkdir(parents=True, exist_ok=True)
    if values is None:
        values = values_text(tau_rows(*full_samples()))
    (spec / "values.csv").write_text(values)
    return root / "signoff"


def run_main(tmp_path, clocks=4096):
    out = tmp_path / "doc"
    code = sweep.main(["--signoff", str(tmp_path / "signoff"), "--run", "abc1234, test",
                       "--out", str(out), "--clocks", str(clocks)])
    return code, out


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

def test_limits_of_the_specification():
    limits = sweep.read_limits()
    assert limits.corners == CORNERS
    assert limits.sndr_min_db == 64
    assert (limits.tau_min_pct, limits.tau_max_pct) == (-6, 6)
    assert limits.tau_samples == 20


def test_limits_garbled(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "sndr_peak"\nmin = 64\n')
    with pytest.raises(MeasurementError, match="tau_trimmed"):
        sweep.read_limits(path)
    path.write_text("[[spec]\n")
    with pytest.raises(MeasurementError, match="cannot be read"):
        sweep.read_limits(path)


# -----------------------------------------------------------------------------
# Time-constant samples
# -----------------------------------------------------------------------------

SAMPLE_ROWS = [
    ("tau_trimmed", "tt sample 2", 2.5, "%", "schematic"),
    ("tau_trimmed", "tt sample 1", -1.5, "%", "schematic"),
    ("tau_trimmed", "slow_cold sample 1", 4.0, "%", "schematic"),
    ("tau_trimmed", "tt sample 3", 0.25, "%", "schematic"),
    ("tau_trimmed", "tt", 9.0, "%", "schematic"),
    ("tau_trimmed", "tt_low sample 1", 7.0, "%", "schematic"),
    ("tau_untrimmed", "tt sample 4", 30.0, "%", "schematic"),
    ("sndr_peak", "tt", 68.0, "dB", "schematic"),
]


@pytest.mark.parametrize("order", [1, -1])
def test_samples_of_one_corner(order):
    found = sweep.corner_samples(SAMPLE_ROWS[::order], "tau_trimmed", ["tt", "slow_cold"])
    assert found["tt"].tolist() == [-1.5, 2.5, 0.25]
    assert found["slow_cold"].tolist() == [4.0]
    assert set(found) == {"tt", "slow_cold"}


def test_corner_without_samples():
    found = sweep.corner_samples(SAMPLE_ROWS, "tau_trimmed", ["fast_hot"])
    assert found["fast_hot"].size == 0


@pytest.mark.parametrize("order", [1, -1])
def test_sample_span_in_record(order):
    trimmed = {"tt": np.array([3.25, -4.5, 1.0])[::order]}
    untrimmed = {"tt": np.array([20.0, 28.5])[::order]}
    text = sweep.time_constant_table(trimmed, untrimmed, ["tt"])
    assert "- -4.50 to 3.25" in text
    assert "- 20.00 to 28.50" in text
    assert "- 3\n" in text


def test_samples_from_values_file(tmp_path):
    trimmed, untrimmed = full_samples()
    signoff = signoff_tree(tmp_path, values=values_text(tau_rows(trimmed, untrimmed)))
    found_trimmed, found_untrimmed = sweep.time_constant_samples(signoff, CORNERS)
    for corner in CORNERS:
        assert found_trimmed[corner] == pytest.approx(trimmed[corner])
        assert found_untrimmed[corner] == pytest.approx(untrimmed[corner])


@pytest.mark.parametrize("rows, message", [
    ([("tau_trimmed", "tt sample 1", "2.x", "%")], "not a number"),
    ([("tau_trimmed", "tt sample 1", 2.0, "%"),
      ("tau_trimmed", "tt sample 1", 2.1, "%")], "appears twice"),
    ([("tau_trimmed", "tt sample one", 2.0, "%")], "sample number"),
    ([("tau_trimmed", "tt sample 1 2", 2.0, "%")], "unreadable place"),
    ([("tau_trimmed", "", 2.0, "%")], "without its place"),
    ([("tau_trimmed", "tt sample 1", 0.02, "")], "not %"),
    ([("tau_trimmed", "tt sample 1", "nan", "%")], "nan"),
])
def test_garbled_values(tmp_path, rows, message):
    signoff = signoff_tree(tmp_path, values=values_text(rows))
    with pytest.raises(MeasurementError, match=message):
        sweep.time_constant_samples(signoff, CORNERS)


def test_values_without_columns(tmp_path):
    signoff = signoff_tree(tmp_path, values="row,where,value\ntau_trimmed,tt sample 1,2\n")
    with pytest.raises(MeasurementError, match="not a values table"):
        sweep.time_constant_samples(signoff, CORNERS)


def test_missing_values_file(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        sweep.time_constant_samples(tmp_path / "signoff", CORNERS)


# -----------------------------------------------------------------------------
# Sweep failures and dynamic range
# -----------------------------------------------------------------------------

def test_unstable_records_are_failures():
    result = fake_sweep(Path("tt") / "model_parameters.txt", levels_dbfs=(-20, -1, 0),
                        tones_hz=(5e3, 45e3))
    failures = sweep.record_failures("tt", result)
    assert [failure.record for failure in failures] == ["level 0 dBFS", "tone 45.04 kHz"]
    assert all(failure.text == sweep.NO_SNDR for failure in failures)


def test_dynamic_range_of_a_sweep():
    result = fake_sweep(Path("slow_cold") / "model_parameters.txt")
    found = sweep.corner_dynamic_range(result)
    assert found.max_stable_dbfs == -1
    assert found.zero_sndr_dbfs == pytest.approx(-73)
    assert found.dr_db == pytest.approx(72)


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

def test_spectrum_known_tone(fake_model):
    clocks = 4096
    spectrum = sweep.model_spectrum(Path("model-binary"), NOMINAL, clocks)
    tone = model_sim.coherent_tone(model_sim.TONE_HZ, clocks, FS)
    assert spectrum.tone_hz == tone
    bits = sigma_delta_bits(-3, clocks, tone)
    assert spectrum.sndr_db == pytest.approx(sndr(bits, FS, tone, BAND,
                                                  window=model_sim.WINDOW).sndr_db)

    peak = int(np.argmax(spectrum.level_dbfs))
    assert spectrum.frequency_hz[peak] == pytest.approx(tone)
    lobe = slice(peak - 4, peak + 5)
    total = 10 * np.log10(np.sum(10 ** (spectrum.level_dbfs[lobe] / 10)))
    assert total == pytest.approx(-3, abs=0.1)


def test_spectrum_of_an_overloaded_record(fake_model, monkeypatch):
    monkeypatch.setattr(model_sim, "tone_record", lambda *arguments, **settings:
                        model_sim.ToneRecord(np.zeros(0), 0.0, 17))
    with pytest.raises(MeasurementError, match="overloaded at clock 17"):
        sweep.model_spectrum(Path("model-binary"), NOMINAL, 4096)


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def test_plots(tmp_path, fake_model):
    results = {corner: fake_sweep(Path(corner) / "model_parameters.txt")
               for corner in CORNERS}
    limits = sweep.read_limits()
    spectrum = sweep.model_spectrum(Path("model-binary"), NOMINAL, 4096)
    sweep.plot_level(results, limits.sndr_min_db, tmp_path / "level.png")
    sweep.plot_tone(results, tmp_path / "tone.png")
    sweep.plot_spectrum(spectrum, "tt", tmp_path / "spectrum.png")
    sweep.plot_time_constant(*full_samples(), limits, tmp_path / "tau.png")
    for name in ("level", "tone", "spectrum", "tau"):
        path = tmp_path / f"{name}.png"
        assert png_size(path) == (800, 500)
        assert path.stat().st_size < 100_000


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_every_corner(tmp_path, fake_model, capsys):
    signoff_tree(tmp_path)
    code, out = run_main(tmp_path)
    assert code == 0
    for name in ("model_sndr_level.png", "model_sndr_tone.png", "model_spectrum_tt.png",
                 "tau_histogram.png"):
        assert png_size(out / name) == (800, 500)

    record = (out / "sweep_results.rst").read_text()
    assert record.startswith(".. Generated by python3 -m divreso.sweep from the "
                             "sign-off run abc1234, test.")
    assert "   * - -10\n     - 65.0\n     - 63.0\n     - 61.0\n" in record
    assert "   * - 0\n     - failed\n     - failed\n     - failed\n" in record
    assert "   * - tt\n     - 74.0\n     - -1\n     - -75.0\n" in record
    assert "   * - fast_hot\n     - 70.0\n" in record
    last_tone = model_sim.coherent_tone(model_sim.SWEEP_TONES_HZ[-1], 4096, FS)
    for corner in CORNERS:
        assert f"   * - {corner}\n     - level 0 dBFS\n     - {sweep.NO_SNDR}" in record
        assert f"   * - {corner}\n     - tone {last_tone / 1e3:.4g} kHz\n" in record
    assert "3 of 3 corners swept" in capsys.readouterr().out


def test_missing_parameter_file(tmp_path, fake_model, capsys):
    signoff_tree(tmp_path, corners=["tt", "slow_cold"])
    code, out = run_main(tmp_path)
    assert code == 1
    record = (out / "sweep_results.rst").read_text()
    assert ("   * - fast_hot\n     - sweep\n     - not swept, no parameter file at "
            in record)
    assert "   * - -10\n     - 65.0\n     - 63.0\n     - not swept\n" in record
    assert "   * - fast_hot\n     - not swept\n     - not swept\n" in record
    assert (out / "model_sndr_level.png").is_file()
    assert "fast_hot, sweep: not swept" in capsys.readouterr().err


def test_no_corner_at_all(tmp_path, fake_model):
    signoff_tree(tmp_path, corners=[])
    code, out = run_main(tmp_path)
    assert code == 1
    record = (out / "sweep_results.rst").read_text()
    assert "No corner was swept against level." in record
    assert not (out / "model_sndr_level.png").exists()
    assert not (out / "model_spectrum_tt.png").exists()


def test_no_signoff_output(tmp_path, fake_model, capsys):
    code, out = run_main(tmp_path)
    assert code == 1
    assert not out.exists()
    assert "no sign-off output" in capsys.readouterr().err


def test_garbled_values_file_fails(tmp_path, fake_model):
    signoff_tree(tmp_path, values="row,where,value,unit,netlist\n"
                                  "tau_trimmed,tt sample 1,two,%,schematic\n")
    code, out = run_main(tmp_path)
    assert code == 1
    record = (out / "sweep_results.rst").read_text()
    assert "time-constant samples" in record
    assert "is not a number" in record
    assert not (out / "tau_histogram.png").exists()


def test_short_sample_set_is_a_failure(tmp_path, fake_model):
    trimmed, untrimmed = full_samples()
    trimmed["slow_cold"] = trimmed["slow_cold"][:19]
    signoff_tree(tmp_path, values=values_text(tau_rows(trimmed, untrimmed)))
    code, out = run_main(tmp_path)
    assert code == 0
    record = (out / "sweep_results.rst").read_text()
    assert "   * - slow_cold\n     - tau_trimmed\n     - 19 samples, 20 expected" in record


def test_model_run(tmp_path):
    """One corner through the compiled model on short records."""
    signoff_tree(tmp_path, corners=["tt"])
    code, out = run_main(tmp_path)
    assert code == 1
    result = model_sim.sweep(NOMINAL, clocks=4096)
    peak = list(result["level_dbfs"]).index(model_sim.PEAK_LEVEL_DBFS)
    record = (out / "sweep_results.rst").read_text()
    assert f"   * - -3\n     - {result['level_sndr_db'][peak]:.1f}\n" in record
    assert (out / "model_spectrum_tt.png").is_file()
    assert "   * - slow_cold\n     - sweep\n     - not swept" in record
