# =============================================================================
# test_model_sim.py  tests of the SystemVerilog model and its driver
# =============================================================================

import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest
from numpy.polynomial import Polynomial

from divreso import MeasurementError, model_sim
from divreso.spectrum import SndrResult, power_spectrum, sndr

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
FS = 4e6
BAND = 50e3

# Near-ideal op-amp: 1 GHz gain-bandwidth, one pole, no parasitics, and
# R4 = 3 R5 exactly.
IDEAL = {"amp_gain": "1e6", "amp_pole1_hz": "1e3", "amp_pole2_hz": "0",
         "amp_zero_hz": "0", "csum_f": "0", "cx_f": "0", "cy_f": "0",
         "c4mid_f": "0", "cmiller_f": "0", "cin_out_f": "0",
         "r4_ohm": "3.402e6", "steps_per_clock": "768"}


def nominal_values():
    values = {}
    for line in NOMINAL.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, text = line.partition("=")
            values[name.strip()] = float(text)
    return values


def variant(tmp_path, changes=None, drop=(), extra=(), name="params.txt"):
    """The nominal file with values replaced, names dropped and lines added."""
    lines = []
    for line in NOMINAL.read_text().splitlines():
        key = line.partition("=")[0].strip() if "=" in line else None
        if key in drop:
            continue
        if changes and key in changes:
            line = f"{key} = {changes[key]}"
        lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


@pytest.fixture(scope="module")
def binary():
    return model_sim.build()


@pytest.fixture(scope="module")
def peak_record(binary):
    fin = model_sim.coherent_tone(10e3, model_sim.RECORD_CLOCKS, FS)
    record = model_sim.tone_record(
        binary, NOMINAL, 2 * model_sim.RECORD_CLOCKS, 1,
        amplitude_v=model_sim.level_amplitude(-3), fin_hz=fin)
    return record, fin


# -----------------------------------------------------------------------------
# Filter equations
# -----------------------------------------------------------------------------

def test_ideal_resonance(binary, tmp_path):
    params = variant(tmp_path, IDEAL)
    result = model_sim.impulse_resonance(
        model_sim.impulse_response(binary, params), FS)
    values = nominal_values()
    c = values["c1_f"]
    r5 = values["r5_ohm"]
    ry = 1 / (1 / values["r3_ohm"] + 1 / r5 + 1 / values["r7_ohm"])
    w0_squared = 2 / (3 * c ** 2 * r5 * ry)
    assert (2 * np.pi * result.f0_hz) ** 2 == pytest.approx(w0_squared, rel=5e-3)
    assert abs(result.q) > 100


def test_cross_coupled_sign(binary, tmp_path):
    changes = dict(IDEAL, r4_ohm="1.134e6")
    result = model_sim.impulse_resonance(
        model_sim.impulse_response(binary, variant(tmp_path, changes)), FS)
    assert abs(result.q) < 10


def amplifier_polynomials(values, p):
    """Numerator and denominator of A(p) from the gain, poles and zeros."""
    numerator = Polynomial([values["amp_gain"]])
    denominator = Polynomial([1])
    for k in (1, 2, 3, 4):
        if values[f"amp_pole{k}_hz"]:
            denominator *= 1 + p / (2 * np.pi * values[f"amp_pole{k}_hz"])
    for name in ("amp_zero_hz", "amp_zero2_hz", "amp_zero3_hz"):
        if values[name]:
            numerator *= 1 + p / (2 * np.pi * values[name])
    return numerator, denominator


def network_resonance(values):
    """f0 and Q of the filter pole pair from the nodal equations in the
    Laplace domain, with y = -A(p) s, as a check on the model's own
    time-domain equations. R4 is a T of two halves around c4mid, and the
    op-amp input adds p cmiller / (1 + p / w_miller) and p cin_out A(p) to
    the summing node."""
    scale = 2 * np.pi * 1e6
    p = Polynomial([0, scale])
    g1, g2, g3, g4, g5, g6, g7, g_dac = (1 / values[name] for name in (
        "r1_ohm", "r2_ohm", "r3_ohm", "r4_ohm", "r5_ohm", "r6_ohm", "r7_ohm",
        "rdac_ohm"))
    c1, c2, c3 = values["c1_f"], values["c2_f"], values["c3_f"]
    c_sum, c_x, c_y = values["csum_f"], values["cx_f"], values["cy_f"]
    c_mid, c_miller, c_in_out = values["c4mid_f"], values["cmiller_f"], values["cin_out_f"]
    w_miller = 2 * np.pi * values["miller_pole_hz"]
    numerator, denominator = amplifier_polynomials(values, p)
    g_half = 2 * g4
    t_den = 2 * g_half + p * c_mid
    miller_den = 1 + p / w_miller

    # rows s, x, v cleared of their denominators; the s column carries the
    # op-amp's, because y = -N/D s
    m = [[((g1 + g_dac + p * (c_sum + c1)) * miller_den + p * c_miller) * denominator
          + p * c_in_out * numerator * miller_den,
          -p * c1 * miller_den, Polynomial([0])],
         [-p * c1 * t_den * denominator + g_half ** 2 * numerator,
          (g2 + g6 + p * (c_x + c1 + c2)) * t_den + g_half * (g_half + p * c_mid), -p * c2 * t_den],
         [-(g5 - p * c3) * numerator, -p * c2, g3 + g5 + g7 + p * (c_y + c2 + c3)]]
    determinant = (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                   - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                   + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    roots = determinant.roots() * scale
    pair = roots[(roots.imag > 0) & (np.abs(roots) < 2 * np.pi * 1e6)]
    assert pair.size == 1
    return abs(pair[0]) / (2 * np.pi), abs(pair[0]) / (-2 * pair[0].real)


def network_input_response(values, frequency):
    """y / u of the open loop at one frequency, from the same nodal equations
    with the input sources on the right."""
    p = 2j * np.pi * frequency
    g1, g2, g3, g4, g5, g6, g7, g_dac = (1 / values[name] for name in (
        "r1_ohm", "r2_ohm", "r3_ohm", "r4_ohm", "r5_ohm", "r6_ohm", "r7_ohm",
        "rdac_ohm"))
    c1, c2, c3 = values["c1_f"], values["c2_f"], values["c3_f"]
    numerator, denominator = amplifier_polynomials(values, Polynomial([0, 1]))
    gain = numerator(p) / denominator(p)
    g_half = 2 * g4
    t_den = 2 * g_half + p * values["c4mid_f"]
    y_xx = g_half * (g_half + p * values["c4mid_f"]) / t_den
    y_xy = g_half ** 2 / t_den
    miller = p * values["cmiller_f"] / (1 + p / (2 * np.pi * values["miller_pole_hz"])) + p * values["cin_out_f"] * gain
    m = np.array([
        [g1 + g_dac + p * (values["csum_f"] + c1) + miller, -p * c1, 0],
        [-p * c1 + y_xy * gain, g2 + y_xx + g6 + p * (values["cx_f"] + c1 + c2), -p * c2],
        [-(g5 - p * c3) * gain, -p * c2, g3 + g5 + g7 + p * (values["cy_f"] + c2 + c3)]])
    s = np.linalg.solve(m, np.array([g1, -g6, g7]))[0]
    return -gain * s


@pytest.mark.parametrize("frequency, changes", [(5e3, {}), (40e3, {}), (40e3, {"cin_out_f": "5.2e-15"})])
def test_input_paths_against_network(binary, tmp_path, frequency, changes):
    settle, clocks, amplitude = 8000, 2000, 0.01
    response = model_sim.open_loop_response(binary, variant(tmp_path, changes), clocks, amplitude,
                                            frequency, settle=settle)
    t = (settle + np.arange(clocks)) / FS
    basis = np.column_stack([np.sin(2 * np.pi * frequency * t),
                             np.cos(2 * np.pi * frequency * t), np.ones(clocks)])
    a, b, _ = np.linalg.lstsq(basis, response, rcond=None)[0]
    values = dict(nominal_values(), **{name: float(text) for name, text in changes.items()})
    expected = network_input_response(values, frequency)
    assert complex(a, b) / (amplitude / 2) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("changes", [
    {},
    {"amp_pole3_hz": "80e6", "csum_f": "3e-12", "steps_per_clock": "128"},
    {"amp_pole2_hz": "560e3", "amp_pole3_hz": "1.3e6", "amp_zero_hz": "1.2e6", "amp_zero2_hz": "7.5e6",
     "amp_gain": "1850", "amp_pole1_hz": "36e3"},
    {"c4mid_f": "0", "cmiller_f": "0"},
    {"cin_out_f": "5.2e-15"},
    {"amp_gain": "1864", "amp_pole1_hz": "36.3e3", "amp_pole2_hz": "537e3", "amp_pole3_hz": "1.45e6",
     "amp_pole4_hz": "50.7e6", "amp_zero_hz": "1.30e6", "amp_zero2_hz": "7.91e6", "amp_zero3_hz": "28.4e6",
     "cin_out_f": "5.26e-15", "cmiller_f": "0.68e-12", "miller_pole_hz": "120e3", "steps_per_clock": "256"},
    {"r4_ohm": "1.134e6"},
])
def test_resonance_against_network(binary, tmp_path, changes):
    params = variant(tmp_path, changes)
    values = dict(nominal_values(), **{name: float(text) for name, text in changes.items()})
    f0, q = network_resonance(values)
    result = model_sim.impulse_resonance(model_sim.impulse_response(binary, params), FS)
    assert result.f0_hz == pytest.approx(f0, rel=1e-6)
    # 1/Q, because a pair near the axis has a large Q whose relative error
    # says nothing
    assert 1 / result.q == pytest.approx(1 / q, abs=1e-5)


@pytest.mark.parametrize("offset_v, delay_s", [(0.2, None), (-0.2, None), (0.2, 100e-9)])
def test_dc_bit_density(binary, tmp_path, offset_v, delay_s):
    values = nominal_values()
    params = NOMINAL
    start = values["dac_on_s"]
    if delay_s:
        params = variant(tmp_path, {"cmp_delay_s": repr(delay_s)})
        start = delay_s
    duty = (values["dac_off_s"] - start) * values["fs_hz"]
    expected = (offset_v / 2 / values["r1_ohm"]) / (values["dac_current_a"] * duty)
    record = model_sim.tone_record(binary, params, 2 ** 14, 1, offset_v=offset_v)
    assert np.mean(record.bits) == pytest.approx(expected, rel=0.01)


def test_noise_level(binary, tmp_path):
    values = nominal_values()
    noise_vrms = 5e-3
    params = variant(tmp_path, {"noise_vrms": repr(noise_vrms)})
    duty = (values["dac_off_s"] - values["dac_on_s"]) * values["fs_hz"]
    dac_level = 2 * values["r1_ohm"] * values["dac_current_a"] * duty
    record = model_sim.tone_record(binary, params, 2 ** 15, 1)

    # in-band power of the bits less the DC lobe, as an input-referred rms
    power = power_spectrum(record.bits, "blackmanharris")
    band_bin = int(BAND * record.bits.size / FS)
    in_band = np.sum(power[5:band_bin + 1]) * band_bin / (band_bin - 4)
    assert np.sqrt(in_band) * dac_level == pytest.approx(noise_vrms, rel=0.1)


def test_output_peak_is_differential(binary):
    with tempfile.TemporaryDirectory() as folder:
        run = model_sim.run_model(binary, NOMINAL, "impulse", folder, clocks=200)
        response = model_sim.read_column(run.output, 200, "impulse response")
    peak = 2 * np.max(np.abs(response))
    assert peak <= run.values["vout_pk"] <= 1.05 * peak


# -----------------------------------------------------------------------------
# Nominal loop
# -----------------------------------------------------------------------------

def test_nominal_sndr(binary, peak_record, tmp_path):
    record, fin = peak_record
    clocks = model_sim.RECORD_CLOCKS
    nominal = sndr(record.bits[:clocks], FS, fin, BAND, window="blackmanharris")
    assert 60 < nominal.sndr_db < 76
    assert 0.1 < record.vout_pk < 0.6

    noisy = variant(tmp_path, {"noise_vrms": "470e-6"})
    loud = model_sim.tone_record(binary, noisy, clocks, 1,
                                 amplitude_v=model_sim.level_amplitude(-3),
                                 fin_hz=fin)
    assert sndr(loud.bits, FS, fin, BAND, window="blackmanharris").sndr_db < (
        nominal.sndr_db - 6)


def test_other_band_against_the_records(binary, peak_record):
    # the SNDR in a narrower band is the mean of sndr() on the same records
    record, fin = peak_record
    clocks = model_sim.RECORD_CLOCKS
    figures = dict(model_sim.peak_figures(binary, NOMINAL, 1, FS, BAND, [25e3]))
    assert figures["tone_hz"] == fin
    expected = []
    for index in range(model_sim.PEAK_RECORDS):
        bits = record.bits if index == 0 else model_sim.tone_record(
            binary, NOMINAL, 2 * clocks, 1 + 100 * index,
            amplitude_v=model_sim.level_amplitude(-3), fin_hz=fin).bits
        expected.append(sndr(bits[:clocks], FS, fin, 25e3, window="blackmanharris").sndr_db)
    assert figures[model_sim.band_name(25e3)] == pytest.approx(np.mean(expected), abs=1e-9)
    assert figures[model_sim.band_name(25e3)] > figures["sndr_db"]
    assert model_sim.band_name(50e3) == "sndr_50khz_db"


@pytest.mark.parametrize("fs, band", [(2e6, 25e3), (4e6, 50e3), (8e6, 100e3)])
def test_peak_tone_is_bin_81_at_every_rate(fs, band):
    tone = model_sim.coherent_tone(model_sim.TONE_OF_BAND * band, model_sim.RECORD_CLOCKS, fs)
    assert tone * model_sim.RECORD_CLOCKS / fs == pytest.approx(81)


@pytest.mark.parametrize("other", [5e3, 50e3, 80e3])
def test_other_band_outside_fails(binary, other):
    # below the tone, equal to the band, above the band
    with pytest.raises(MeasurementError):
        model_sim.peak_figures(binary, NOMINAL, 1, FS, BAND, [other])


def test_window_leakage_on_the_model(peak_record):
    record, fin = peak_record
    clocks = model_sim.RECORD_CLOCKS
    margins = {}
    for window in ("blackmanharris", "hann"):
        result = sndr(record.bits[:clocks], FS, fin, BAND, window=window)
        margins[window] = model_sim.leakage_margin_db(record.bits, clocks, FS,
                                                      BAND, result, window)
    assert margins["blackmanharris"] > model_sim.LEAKAGE_MARGIN_DB
    assert margins["blackmanharris"] > margins["hann"] + 10


def test_seed(binary):
    runs = [model_sim.tone_record(binary, NOMINAL, 4096, seed,
                                  amplitude_v=0.3, fin_hz=10e3).bits
            for seed in (5, 5, 6)]
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


def test_icarus_agrees(binary, tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    compiled = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled),
                    str(model_sim.SOURCE)], check=True)
    settings = ["+mode=tone", "+clocks=300", "+amplitude=0.35", "+fin=9887.6953125",
                "+seed=3", f"+params={NOMINAL}"]
    subprocess.run(["vvp", "-n", str(compiled), *settings,
                    f"+out={tmp_path / 'icarus.txt'}"], check=True, capture_output=True)
    subprocess.run([str(binary), *settings, f"+out={tmp_path / 'verilator.txt'}"],
                   check=True, capture_output=True)
    icarus = (tmp_path / "icarus.txt").read_text().split()
    assert len(icarus) == 300
    assert icarus == (tmp_path / "verilator.txt").read_text().split()


def test_sweep(binary):
    result = model_sim.sweep(NOMINAL, levels_dbfs=(-40, -3), tones_hz=(5e3, 20e3),
                             clocks=2 ** 13, binary=binary)
    assert result["level_sndr_db"].shape == (2,)
    assert result["level_sndr_db"][1] > result["level_sndr_db"][0] + 25
    assert np.all(result["level_stable"])
    assert result["tone_hz"][0] * 2 ** 13 / FS == 11
    assert np.all(np.isfinite(result["tone_sndr_db"]))


def test_command_line(capsys):
    assert model_sim.main([str(NOMINAL)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    for name in ("sndr_db", "dr_db", "sndr_wc_db", "f0_hz", "q", "vout_pk",
                 "leakage_margin_db", "run_s"):
        assert np.isfinite(float(figures[name]))
    assert 30e3 < float(figures["f0_hz"]) < 50e3


# -----------------------------------------------------------------------------
# Parameter file and build
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("changes, drop, extra, message", [
    (None, ("r3_ohm",), (), "'r3_ohm' is missing"),
    (None, (), ("r8_ohm = 1e3",), "unknown parameter 'r8_ohm'"),
    ({"c1_f": "10p"}, (), (), "'10p' is not a number"),
    ({"c2_f": "5e-12 5e-12"}, (), (), "is not a number"),
    (None, (), ("fs_hz = 4e6",), "given twice"),
    (None, (), ("= 4e6",), "expected 'name = value'"),
    (None, (), ("fs_hz",), "expected 'name = value'"),
    ({"r2_ohm": "-74.5e3"}, (), (), "r2_ohm must be positive"),
    ({"steps_per_clock": "64.5"}, (), (), "whole number"),
    ({"steps_per_clock": "16"}, (), (), "at least"),
    ({"dac_off_s": "260e-9"}, (), (), "DAC pulse"),
    ({"amp_pole1_hz": "0", "amp_pole2_hz": "0"}, (), (), "at least one pole"),
])
def test_bad_parameters(binary, tmp_path, changes, drop, extra, message):
    params = variant(tmp_path, changes, drop, extra)
    with pytest.raises(MeasurementError, match=message):
        model_sim.model_parameters(binary, params)


def test_missing_parameter_file(binary, tmp_path):
    with pytest.raises(MeasurementError, match="no parameter file"):
        model_sim.model_parameters(binary, tmp_path / "absent.txt")


def test_missing_build(tmp_path):
    with pytest.raises(MeasurementError, match="no model build"):
        model_sim.tone_record(tmp_path / "obj" / "divreso_model", NOMINAL, 100, 1)
    with pytest.raises(MeasurementError, match="cannot build"):
        model_sim.build(tmp_path, verilator=str(tmp_path / "no-verilator"))


def test_rails_leave_a_stable_record_alone(binary):
    """Held rails act only past an overload, so a stable record keeps its bits."""
    fin = model_sim.coherent_tone(10e3, model_sim.RECORD_CLOCKS, FS)
    plain, railed = (model_sim.tone_record(binary, NOMINAL, 4096, 1,
                                           amplitude_v=model_sim.level_amplitude(-3),
                                           fin_hz=fin, rails=rails)
                     for rails in (False, True))
    assert plain.overload_clock == railed.overload_clock == -1
    assert np.array_equal(plain.bits, railed.bits)
    assert plain.vout_pk == railed.vout_pk


def test_overloaded_loop_is_measured(binary, tmp_path):
    """An op-amp whose output compresses past its peak at 41 mV overloads at
    -3 dBFS. A plain record stops there with no bits; the peak figures run
    on with the output held, and read an SNDR under the 64 dB bar."""
    params = variant(tmp_path, {"amp_cubic_per_v2": "200"})
    plain = model_sim.tone_record(binary, params, 4096, 1,
                                  amplitude_v=model_sim.level_amplitude(-3),
                                  fin_hz=model_sim.coherent_tone(10e3, 4096, FS))
    assert plain.overload_clock >= 0 and plain.bits.size == 0
    figures = dict(model_sim.peak_figures(binary, params, 1, FS, BAND))
    assert figures["overload_clock"] >= 0
    assert np.isfinite(figures["sndr_db"]) and figures["sndr_db"] < 64
    assert figures["vout_pk"] <= 1.8  # the model's differential swing limit


def test_failed_run_prints_no_figure(tmp_path, capsys):
    params = variant(tmp_path, {"r1_ohm": "567k"})
    assert model_sim.main([str(params)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "'567k' is not a number" in captured.err


def test_garbled_output(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n-1\nx\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        model_sim.read_column(path, 3, "bits")
    path.write_text("1\n-1\n")
    with pytest.raises(MeasurementError, match="2 samples, 3 expected"):
        model_sim.read_column(path, 3, "bits")


# -----------------------------------------------------------------------------
# Resonance fit
# -----------------------------------------------------------------------------

def sampled_response(f0, q, clocks=416, fs=FS):
    """Clock samples of a pole pair, a slow real pole and a fast one."""
    w0 = 2 * np.pi * f0
    pole = -w0 / (2 * q) + 1j * w0 * np.sqrt(1 - 1 / (4 * q ** 2))
    t = np.arange(clocks) / fs
    return (0.02 * np.real(0.7 * np.exp(0.3j) * np.exp(pole * t))
            + 0.01 * np.exp(-2 * np.pi * 1e3 * t)
            + 0.05 * np.exp(-2 * np.pi * 5e6 * t))


@pytest.mark.parametrize("q", [1.76, 50.0, -6.5, 1000.0])
def test_resonance_known_answer(q):
    result = model_sim.impulse_resonance(sampled_response(38.73e3, q), FS)
    assert result.f0_hz == pytest.approx(38.73e3, rel=1e-6)
    assert result.q == pytest.approx(q, rel=1e-5)


def test_resonance_under_rounding_noise():
    # noise at 1e-9 of the peak keeps every order above the tolerance, so the
    # fit of the acceptance bound stands and still finds the pair
    response = sampled_response(63.2e3, 2.1)
    response = response + 1e-9 * np.max(np.abs(response)) * np.random.default_rng(5).normal(size=response.size)
    result = model_sim.impulse_resonance(response, FS)
    assert result.f0_hz == pytest.approx(63.2e3, rel=1e-3)
    assert result.q == pytest.approx(2.1, rel=1e-2)


def test_resonance_two_pairs():
    response = sampled_response(38.73e3, 20) + sampled_response(90e3, 5)
    with pytest.raises(MeasurementError, match="2 complex pole pairs"):
        model_sim.impulse_resonance(response, FS)


@pytest.mark.parametrize("response, message", [
    (np.zeros(416), "zero"),
    (np.full(416, np.nan), "finite"),
    (np.ones(30), "at least"),
    (np.random.default_rng(2).normal(size=416), "no linear prediction"),
])
def test_resonance_bad_input(response, message):
    with pytest.raises(MeasurementError, match=message):
        model_sim.impulse_resonance(response, FS)


# -----------------------------------------------------------------------------
# Dynamic range
# -----------------------------------------------------------------------------

LEVELS = np.array([-60, -55, -50, -45, -40, -20, -6, -3, -2, -1, 0], dtype=float)


def sweep_sndr(levels, floor_dbfs=-75.0):
    return levels - floor_dbfs + 0.3 * np.cos(levels)


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_dynamic_range_known_answer(order):
    levels = LEVELS.copy()
    stable = levels < 0
    if order == "descending":
        levels, stable = levels[::-1], stable[::-1]
    elif order == "shuffled":
        index = np.random.default_rng(4).permutation(levels.size)
        levels, stable = levels[index], stable[index]
    result = model_sim.dynamic_range(levels, sweep_sndr(levels), stable)
    zero = -np.mean(0.3 * np.cos(LEVELS[LEVELS <= model_sim.LOW_LEVEL_DBFS]) + 75)
    assert result.max_stable_dbfs == -1
    assert result.zero_sndr_dbfs == pytest.approx(zero)
    assert result.dr_db == pytest.approx(-1 - zero)


def test_dynamic_range_stops_at_first_unstable_level():
    stable = LEVELS != -2
    result = model_sim.dynamic_range(LEVELS, sweep_sndr(LEVELS), stable)
    assert result.max_stable_dbfs == -3


def test_dynamic_range_capped_at_full_scale():
    levels = np.append(LEVELS, [1.0, 2.0])
    result = model_sim.dynamic_range(levels, sweep_sndr(levels),
                                     np.ones(levels.size, dtype=bool))
    assert result.max_stable_dbfs == 0


@pytest.mark.parametrize("case, message", [
    ("lowest unstable", "lowest level"),
    ("flat", "dB per dB"),
    ("one low point", "at least 2"),
    ("lengths", "equal length"),
    ("duplicate", "distinct"),
])
def test_dynamic_range_bad_input(case, message):
    levels, sndrs, stable = LEVELS.copy(), sweep_sndr(LEVELS), np.ones(LEVELS.size, bool)
    if case == "lowest unstable":
        stable[0] = False
    elif case == "flat":
        sndrs = np.full(LEVELS.size, 40.0)
    elif case == "one low point":
        levels, sndrs, stable = levels[5:], sndrs[5:], stable[5:]
    elif case == "lengths":
        sndrs = sndrs[:-1]
    elif case == "duplicate":
        levels[1] = levels[0]
    with pytest.raises(MeasurementError, match=message):
        model_sim.dynamic_range(levels, sndrs, stable)


# -----------------------------------------------------------------------------
# Tone and window leakage
# -----------------------------------------------------------------------------

def test_coherent_tone():
    assert model_sim.coherent_tone(10e3, 2 ** 15, FS) * 2 ** 15 / FS == 81
    assert model_sim.coherent_tone(10.2e3, 2 ** 15, FS) * 2 ** 15 / FS == 83
    assert model_sim.coherent_tone(20e3, 2000, FS) * 2000 / FS == 11


def test_leakage_known_answer():
    length = 4096
    n = np.arange(2 * length)
    # Bin 1000.5 of the record, a whole number of cycles in 2*length only, and
    # an in-band tone that must be cut out.
    far = 0.3 * np.sin(2 * np.pi * 2001 * n / (2 * length))
    stream = far + 0.5 * np.sin(2 * np.pi * 41 * n / (2 * length))

    # periodic hann window and a direct DFT of the far tone's first length
    index = np.arange(length)
    weights = 0.5 - 0.5 * np.cos(2 * np.pi * index / length)
    band_bins = np.arange(1, int(np.floor(BAND * length / FS)) + 1)
    kernel = np.exp(-2j * np.pi * np.outer(band_bins, index) / length)
    leak = np.sum(np.abs(kernel @ (weights * far[:length])) ** 2) * 2 / (
        length * np.sum(weights ** 2))

    noise = 1e-6
    result = SndrResult(sndr_db=10 * np.log10(0.5 / noise), signal_dbfs=0.0,
                        hd3_dbc=-100.0)
    margin = model_sim.leakage_margin_db(stream, length, FS, BAND, result, "hann")
    assert margin == pytest.approx(10 * np.log10(noise / leak), abs=0.01)


def test_leakage_short_stream():
    result = SndrResult(sndr_db=60.0, signal_dbfs=-3.0, hd3_dbc=-80.0)
    with pytest.raises(MeasurementError, match="at least 8192"):
        model_sim.leakage_margin_db(np.ones(8000), 4096, FS, BAND, result)
