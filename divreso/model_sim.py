# =============================================================================
# model_sim.py  runs and figures of the SystemVerilog modulator model
# =============================================================================

import argparse
import fcntl
import hashlib
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from divreso import MeasurementError
from divreso.polefit import Resonance
from divreso.spectrum import TONE_MARGIN, WINDOWS, bipolar, power_spectrum, sndr

ROOT         = Path(__file__).resolve().parent.parent
SOURCE       = ROOT / "model" / "divreso_model.sv"
PROGRAM      = "divreso_model"
BUILD_FOLDER = ROOT / "build" / "model"
# the most RK4 steps in a clock that the model accepts
MAX_STEPS    = 4096
VERILATOR_FLAGS = ("--binary", "-O3", "--build-jobs", "2",
                   "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O1")

# differential peak of a 0 dBFS tone, and the output bound of a stable record
FULL_SCALE_V = 0.5
SWING_MAX_V  = 0.6

# -3 dBFS record, its tone a fifth of the band (10 kHz at 4 MHz), so bin 81
# of the record at every rate
PEAK_LEVEL_DBFS   = -3.0
PEAK_RECORDS      = 4
RECORD_CLOCKS     = 2 ** 15
SETTLE_CLOCKS     = 256
TONE_HZ           = 10e3
TONE_OF_BAND      = 0.2
WINDOW            = "blackmanharris"
LEAKAGE_MARGIN_DB = 20.0

# condition of the whole-circuit bench
BENCH_CLOCKS        = 2000
BENCH_SETTLE_CLOCKS = 120
BENCH_TONE_HZ       = 20e3
BENCH_WINDOW        = "hann"

# level and tone sweeps
SWEEP_LEVELS_DBFS = (-60, -55, -50, -45, -40, -30, -20, -10, -6, -5, -4, -3, -2,
                     -1, 0)
# One record at a low level carries a few dB of idle-tone scatter, so the
# extrapolation to 0 dB SNDR takes every level up to -20 dBFS.
LOW_LEVEL_DBFS    = -20.0
SLOPE_TOLERANCE   = 0.2
SWEEP_TONES_HZ    = (1e3, 2e3, 5e3, 10e3, 15e3, 20e3, 30e3, 40e3, 45e3)

# impulse record
IMPULSE_SKIP_CLOCKS = 16
IMPULSE_CLOCKS      = 400
PRONY_MAX_ORDER     = 8
PRONY_TOLERANCE     = 1e-10
PRONY_ACCEPT        = 1e-7


class ToneRecord(NamedTuple):
    bits: np.ndarray
    vout_pk: float
    overload_clock: int


class DynamicRange(NamedTuple):
    dr_db: float
    max_stable_dbfs: float
    zero_sndr_dbfs: float


# =============================================================================
# Build
# =============================================================================

def build(folder=None, verilator="verilator"):
    """Path of the compiled model, built with Verilator unless a build of the
    same source, tool version and flags is already in the folder."""
    folder = Path(folder) if folder else BUILD_FOLDER
    binary = folder / "obj" / PROGRAM
    try:
        version = subprocess.run([verilator, "--version"], capture_output=True,
                                 text=True, check=True).stdout.strip()
        source = SOURCE.read_bytes()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasurementError(f"cannot build the model: {error}") from None

    digest = hashlib.sha256(
        source + version.encode() + " ".join(VERILATOR_FLAGS).encode()).hexdigest()
    stamp = folder / "build.sha256"
    folder.mkdir(parents=True, exist_ok=True)

    # Sign-off runs at several corners share one build, so the first to come
    # builds it and the others wait on the lock.
    with open(folder / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if binary.is_file() and stamp.is_file() and stamp.read_text().strip() == digest:
            return binary

        shutil.rmtree(folder / "obj", ignore_errors=True)
        stamp.unlink(missing_ok=True)
        result = subprocess.run(
            [verilator, *VERILATOR_FLAGS, "--Mdir", str(folder / "obj"), "-o", PROGRAM,
             str(SOURCE)],
            capture_output=True, text=True)
        if result.returncode != 0 or not binary.is_file():
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
            raise MeasurementError(f"Verilator build of the model failed:\n{tail}")
        stamp.write_text(digest + "\n")
    return binary


# =============================================================================
# Model runs
# =============================================================================

class ModelRun(NamedTuple):
    values: dict
    output: Path


def run_model(binary, params, mode, folder, **settings):
    """Run the model once. Its "model: name = value" lines come back as floats."""
    binary = Path(binary)
    params = Path(params)
    if not binary.is_file():
        raise MeasurementError(f"no model build at {binary}")
    if not params.is_file():
        raise MeasurementError(f"no parameter file {params}")

    arguments = [str(binary), f"+params={params.resolve()}", f"+mode={mode}"]
    output = None
    if mode != "check":
        output = Path(folder) / f"{mode}.txt"
        arguments.append(f"+out={output}")
    for name, value in settings.items():
        arguments.append(f"+{name}={value!r}")
    try:
        result = subprocess.run(arguments, capture_output=True, text=True,
                                cwd=folder)
    except OSError as error:
        raise MeasurementError(f"cannot run the model: {error}") from None

    lines = (result.stdout + result.stderr).splitlines()
    if result.returncode != 0:
        errors = [line.split("error:", 1)[1].strip() for line in lines
                  if line.startswith("divreso_model: error:")]
        raise MeasurementError("model: " + ("; ".join(errors) if errors else
                                            "\n".join(lines[-10:]) or
                                            f"exit status {result.returncode}"))

    values = {}
    for line in result.stdout.splitlines():
        if not line.startswith("model: "):
            continue
        name, _, text = line[len("model: "):].partition(" = ")
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasurementError(f"model: unreadable line '{line}'") from None
    return ModelRun(values, output)


def read_column(path, count, name):
    try:
        samples = np.array(Path(path).read_text().split(), dtype=float)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{name}: unreadable model output: {error}") from None
    if samples.size != count:
        raise MeasurementError(f"{name}: {samples.size} samples, {count} expected")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError(f"{name}: model output contains nan or inf")
    return samples


def model_parameters(binary, params):
    """The parameter file as the model read it, after its own checks."""
    with tempfile.TemporaryDirectory(prefix="divreso_model_") as folder:
        return run_model(binary, params, "check", folder).values


def tone_record(binary, params, clocks, seed, amplitude_v=0.0, fin_hz=0.0,
                offset_v=0.0, settle=SETTLE_CLOCKS, rails=False):
    """Bits of one closed-loop record. Amplitude and offset are differential.

    An overloaded record stops at its overload and holds no bits, unless
    rails is set: then the op-amp output is held at its rails and the record
    runs to its end, as the circuit would.
    """
    with tempfile.TemporaryDirectory(prefix="divreso_model_") as folder:
        run = run_model(binary, params, "tone", folder, clocks=int(clocks),
                        settle=int(settle), amplitude=float(amplitude_v),
                        fin=float(fin_hz), offset=float(offset_v), seed=int(seed),
                        rails=int(bool(rails)))
        for name in ("vout_pk", "overload_clock"):
            if name not in run.values:
                raise MeasurementError(f"model: no {name} line")
        overload_clock = int(run.values["overload_clock"])
        if overload_clock >= 0 and not rails:
            bits = np.zeros(0)
        else:
            bits = read_column(run.output, clocks, "bits")
            if not np.all(np.abs(bits) == 1):
                raise MeasurementError("bits: values other than +1 and -1")
    return ToneRecord(bits, run.values["vout_pk"], overload_clock)


def impulse_response(binary, params, clocks=IMPULSE_CLOCKS + IMPULSE_SKIP_CLOCKS):
    """Half-circuit filter output at every clock after one DAC pulse, open loop."""
    with tempfile.TemporaryDirectory(prefix="divreso_model_") as folder:
        run = run_model(binary, params, "impulse", folder, clocks=int(clocks))
        return read_column(run.output, clocks, "impulse response")


def open_loop_response(binary, params, clocks, amplitude_v, fin_hz, settle=0):
    """Half-circuit filter output at every clock for a differential input
    tone, with the quantizer open, no DAC pulse and no noise."""
    with tempfile.TemporaryDirectory(prefix="divreso_model_") as folder:
        run = run_model(binary, params, "open", folder, clocks=int(clocks),
                        settle=int(settle), amplitude=float(amplitude_v),
                        fin=float(fin_hz))
        return read_column(run.output, clocks, "open-loop response")


def level_amplitude(level_dbfs):
    return FULL_SCALE_V * 10 ** (level_dbfs / 20)


def coherent_tone(frequency, clocks, fs):
    """Frequency of the odd bin nearest to frequency, so that a record of
    2^k clocks holds whole cycles and every harmonic on a bin of its own."""
    odd = 2 * int(np.floor(frequency * clocks / fs / 2)) + 1
    return odd * fs / clocks


# =============================================================================
# Figures
# =============================================================================

def leakage_margin_db(bits, length, fs, band, result, window=WINDOW):
    """How far the window's leakage of out-of-band noise stays under the
    in-band noise of a record, in dB.

    bits holds at least 2*length clocks (or real samples), and result is
    the sndr() of its first length. The part of the whole stream above the
    band and the window's main lobe is cut out in the frequency domain, cut
    in time to its first length samples, where it is no longer periodic, and
    windowed as the record was. Its power in band is the leakage. The
    in-band noise and distortion follow from result.
    """
    stream = np.asarray(bits, dtype=float)
    if stream.ndim != 1 or not np.all(np.isfinite(stream)):
        raise MeasurementError("leakage: expected a one-dimensional finite stream")
    if set(np.unique(stream)) <= {0.0, 1.0, -1.0}:
        stream = bipolar(stream)
    if length < 16 or stream.size < 2 * length:
        raise MeasurementError(
            f"leakage: {stream.size} clocks, at least {2 * length} needed")
    if window not in WINDOWS:
        raise MeasurementError(f"leakage: unknown window '{window}'")
    half_width = WINDOWS[window][1]
    band_bin = int(np.floor(band * length / fs + 1e-9))

    spectrum = np.fft.rfft(stream)
    frequency = np.fft.rfftfreq(stream.size, 1 / fs)
    spectrum[frequency <= (band_bin + half_width + 1) * fs / length] = 0
    out_of_band = np.fft.irfft(spectrum, stream.size)[:length]
    leakage = np.sum(power_spectrum(out_of_band, window)[1:band_bin + 1])

    noise = 0.5 * 10 ** (result.signal_dbfs / 10) * 10 ** (-result.sndr_db / 10)
    if not (leakage > 0 and np.isfinite(noise) and noise > 0):
        raise MeasurementError("leakage: no out-of-band content or no in-band noise")
    return float(10 * np.log10(noise / leakage))


def dynamic_range(levels_dbfs, sndr_db, stable, low_level_dbfs=LOW_LEVEL_DBFS):
    """Dynamic range from an amplitude sweep.

    The dynamic range is the largest stable input level, at most 0 dBFS,
    less the level at which the SNDR reaches 0 dB. A level is stable when
    it and every lower level of the sweep are. The 0 dB level is
    extrapolated at 1 dB per dB from the mean of SNDR less level over the
    points at or below low_level_dbfs, whose own slope must lie within
    SLOPE_TOLERANCE of 1.
    """
    levels = np.asarray(levels_dbfs, dtype=float)
    sndrs = np.asarray(sndr_db, dtype=float)
    stable = np.asarray(stable, dtype=bool)
    if not (levels.ndim == 1 and levels.shape == sndrs.shape == stable.shape):
        raise MeasurementError("dynamic range: levels, SNDR and stability must "
                               "be one-dimensional and of equal length")
    if not np.all(np.isfinite(levels)) or np.unique(levels).size != levels.size:
        raise MeasurementError("dynamic range: levels must be finite and distinct")

    order = np.argsort(levels)
    levels, sndrs, stable = levels[order], sndrs[order], stable[order]
    if not stable[0]:
        raise MeasurementError(
            f"dynamic range: the lowest level, {levels[0]:g} dBFS, is not stable")
    unstable = np.flatnonzero(~stable)
    top = levels[unstable[0] - 1] if unstable.size else levels[-1]
    top = min(top, 0.0)

    low = (levels <= low_level_dbfs) & (levels <= top)
    if np.count_nonzero(low) < 2:
        raise MeasurementError(
            f"dynamic range: {np.count_nonzero(low)} stable levels at or below "
            f"{low_level_dbfs:g} dBFS, at least 2 needed")
    if not np.all(np.isfinite(sndrs[low])):
        raise MeasurementError("dynamic range: SNDR missing at a low level")
    slope = np.polyfit(levels[low], sndrs[low], 1)[0]
    if abs(slope - 1) > SLOPE_TOLERANCE:
        raise MeasurementError(
            f"dynamic range: SNDR rises {slope:.3g} dB per dB at low levels, "
            "not 1")
    zero = -float(np.mean(sndrs[low] - levels[low]))
    return DynamicRange(dr_db=float(top - zero), max_stable_dbfs=float(top),
                        zero_sndr_dbfs=zero)


def impulse_resonance(response, fs, skip=IMPULSE_SKIP_CLOCKS,
                      max_order=PRONY_MAX_ORDER, tolerance=PRONY_TOLERANCE):
    """Resonance of the loop filter from its clock-sampled impulse response.

    The first skip samples, which hold the DAC pulse and the fast op-amp
    modes, are dropped. The rest is fitted by linear prediction (Prony) of
    the lowest order from 1 to max_order whose relative rms misfit is under
    tolerance, or else of the lowest under PRONY_ACCEPT. Its one complex
    pole pair z maps to p = fs ln z, and then
    f0 = |p| / 2 pi and Q = |p| / (-2 Re p), negative in the right half
    plane, as in divreso.polefit.
    """
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or not np.all(np.isfinite(response)):
        raise MeasurementError("resonance: response must be one-dimensional "
                               "and finite")
    if not fs > 0:
        raise MeasurementError("resonance: fs must be positive")
    samples = response[skip:]
    if samples.size < 4 * max_order:
        raise MeasurementError(
            f"resonance: {samples.size} samples after the first {skip}, "
            f"at least {4 * max_order} needed")
    scale = np.max(np.abs(samples))
    if not scale > 0:
        raise MeasurementError("resonance: the response is zero")
    samples = samples / scale

    # A strongly damped pair sinks into rounding noise within the record, so
    # its fit stops short of the tolerance, and a fit of too high an order
    # can put a spurious pair into that noise. The lowest order under the
    # looser acceptance bound that holds one pair then stands.
    fallback = None
    for order in range(1, max_order + 1):
        rows = samples.size - order
        past = np.column_stack([samples[order - k - 1:order - k - 1 + rows]
                                for k in range(order)])
        target = samples[order:]
        coefficients = np.linalg.lstsq(past, target, rcond=None)[0]
        misfit = np.linalg.norm(past @ coefficients - target) / np.linalg.norm(target)
        roots = np.roots(np.concatenate(([1.0], -coefficients)))
        pairs = roots[roots.imag > 1e-9 * np.abs(roots)]
        if misfit < tolerance:
            break
        if fallback is None and misfit < PRONY_ACCEPT and pairs.size == 1:
            fallback = pairs
    else:
        if fallback is None:
            raise MeasurementError(
                f"resonance: no linear prediction up to order {max_order} fits the "
                f"response with one pole pair ({misfit:.3g} rms misfit, "
                f"{PRONY_ACCEPT:g} needed)")
        pairs = fallback
    if pairs.size != 1 and fallback is not None:
        pairs = fallback
    if pairs.size != 1:
        raise MeasurementError(
            f"resonance: {pairs.size} complex pole pairs in the fit, one expected")
    pole = np.log(pairs[0]) * fs
    f0 = abs(pole) / (2 * np.pi)
    q = abs(pole) / (-2 * pole.real) if pole.real != 0 else np.inf
    return Resonance(f0_hz=float(f0), q=float(q))


# =============================================================================
# Records and sweeps
# =============================================================================

def level_record(binary, params, level_dbfs, fin_hz, clocks, seed, fs, band,
                 window=WINDOW, settle=SETTLE_CLOCKS):
    """One tone record with its SNDR, or nan and the reason when unstable."""
    record = tone_record(binary, params, clocks, seed,
                         amplitude_v=level_amplitude(level_dbfs), fin_hz=fin_hz,
                         settle=settle)
    if record.overload_clock >= 0:
        return record, np.nan, f"overloaded at clock {record.overload_clock}"
    if record.vout_pk > SWING_MAX_V:
        return record, np.nan, (f"filter output {record.vout_pk:.3g} V over "
                                f"{SWING_MAX_V:g} V")
    try:
        result = sndr(record.bits, fs, fin_hz, band, window=window)
    except MeasurementError as error:
        return record, np.nan, str(error)
    return record, result.sndr_db, ""


def level_sweep(binary, params, levels_dbfs=SWEEP_LEVELS_DBFS, clocks=RECORD_CLOCKS,
                seed=1, tone_hz=TONE_HZ):
    """SNDR against input level at one coherent tone, with stability."""
    values = model_parameters(binary, params)
    fs, band = values["fs_hz"], values["band_hz"]
    fin = coherent_tone(tone_hz, clocks, fs)
    sndrs, peaks, reasons = [], [], []
    for index, level in enumerate(levels_dbfs):
        record, value, reason = level_record(binary, params, level, fin, clocks,
                                             seed + index, fs, band)
        sndrs.append(value)
        peaks.append(record.vout_pk)
        reasons.append(reason)
    return {
        "level_dbfs": np.asarray(levels_dbfs, dtype=float),
        "sndr_db":    np.asarray(sndrs),
        "vout_pk":    np.asarray(peaks),
        "stable":     np.array([not reason for reason in reasons]),
        "reason":     reasons,
        "tone_hz":    fin,
    }


def tone_sweep(binary, params, tones_hz=SWEEP_TONES_HZ, level_dbfs=PEAK_LEVEL_DBFS,
               clocks=RECORD_CLOCKS, seed=1):
    """SNDR against tone frequency at one level."""
    values = model_parameters(binary, params)
    fs, band = values["fs_hz"], values["band_hz"]
    tones = np.array([coherent_tone(tone, clocks, fs) for tone in tones_hz])
    sndrs = []
    for index, tone in enumerate(tones):
        _, value, _ = level_record(binary, params, level_dbfs, tone, clocks,
                                   seed + index, fs, band)
        sndrs.append(value)
    return {"tone_hz": tones, "sndr_db": np.asarray(sndrs)}


def sweep(params, levels_dbfs=SWEEP_LEVELS_DBFS, tones_hz=SWEEP_TONES_HZ,
          clocks=RECORD_CLOCKS, seed=1, binary=None):
    """SNDR against level (at 10 kHz) and against tone (at -3 dBFS), as arrays.
    Unstable records read nan."""
    binary = binary or build()
    levels = level_sweep(binary, params, levels_dbfs, clocks, seed)
    tones = tone_sweep(binary, params, tones_hz, PEAK_LEVEL_DBFS, clocks,
                       seed + len(levels_dbfs))
    return {
        "level_dbfs":      levels["level_dbfs"],
        "level_sndr_db":   levels["sndr_db"],
        "level_vout_pk":   levels["vout_pk"],
        "level_stable":    levels["stable"],
        "tone_hz":         tones["tone_hz"],
        "tone_sndr_db":    tones["sndr_db"],
    }


# =============================================================================
# Figures of one parameter file
# =============================================================================

def band_name(band):
    """Figure name of the SNDR in a band other than the record's own."""
    return f"sndr_{band / 1e3:g}khz_db"


def peak_figures(binary, params, seed, fs, band, other_bands=()):
    """SNDR, HD3, output peak and window leakage of the -3 dBFS records.

    One record's SNDR scatters by about a dB with its noise draw and with
    the smallest change of a parameter, so PEAK_RECORDS records of their own
    seeds are run and their SNDR and HD3 averaged in dB. The tone lies at
    TONE_OF_BAND of the band. The same records give the mean SNDR in each of
    other_bands, which must be narrower than the band and hold the tone.

    A loop that overloads at this level is still measured: its records run on
    with the op-amp output held at its rails, as the circuit's would, and
    their SNDR is read however low, with no tone or window-leakage margin.
    overload_clock gives the first clock of overload over the records, or -1.
    """
    fin = coherent_tone(TONE_OF_BAND * band, RECORD_CLOCKS, fs)
    for other in other_bands:
        if not fin < other < band:
            raise MeasurementError(f"a band of {other:g} Hz does not lie between the tone "
                                   f"({fin:g} Hz) and the band ({band:g} Hz)")
    sndrs, hd3s, margins, peaks, overloads = [], [], [], [], []
    others = {other: [] for other in other_bands}
    for index in range(PEAK_RECORDS):
        record = tone_record(binary, params, 2 * RECORD_CLOCKS, seed + 100 * index,
                             amplitude_v=level_amplitude(PEAK_LEVEL_DBFS), fin_hz=fin,
                             rails=True)
        overloaded = record.overload_clock >= 0
        if overloaded:
            overloads.append(record.overload_clock)
        for width in (band, *other_bands):
            result = sndr(record.bits[:RECORD_CLOCKS], fs, fin, width, window=WINDOW,
                          tone_margin=0 if overloaded else TONE_MARGIN)
            if not overloaded:
                margin = leakage_margin_db(record.bits, RECORD_CLOCKS, fs, width, result)
                if margin < LEAKAGE_MARGIN_DB:
                    raise MeasurementError(
                        f"{WINDOW} window leakage is only {margin:.1f} dB under the in-band "
                        f"noise in {width:g} Hz, {LEAKAGE_MARGIN_DB:g} dB needed")
                margins.append(margin)
            if width == band:
                sndrs.append(result.sndr_db)
                hd3s.append(result.hd3_dbc)
            else:
                others[width].append(result.sndr_db)
        peaks.append(record.vout_pk)
    return [("sndr_db", float(np.mean(sndrs))), ("sndr_spread_db", float(np.ptp(sndrs))),
            ("hd3_dbc", float(np.mean(hd3s))), ("tone_hz", fin),
            ("leakage_margin_db", np.nan if overloads else float(min(margins))),
            ("vout_pk", float(max(peaks))),
            ("overload_clock", float(min(overloads)) if overloads else -1.0)] + \
        [(band_name(other), float(np.mean(values))) for other, values in others.items()]


def bench_figures(binary, params, seed, fs, band):
    record = tone_record(binary, params, BENCH_CLOCKS, seed,
                         amplitude_v=level_amplitude(PEAK_LEVEL_DBFS),
                         fin_hz=BENCH_TONE_HZ, settle=BENCH_SETTLE_CLOCKS)
    if record.overload_clock >= 0:
        raise MeasurementError("the loop overloads in the whole-circuit condition")
    result = sndr(record.bits, fs, BENCH_TONE_HZ, band, window=BENCH_WINDOW)
    return [("sndr_wc_db", result.sndr_db)]


def range_figures(binary, params, seed):
    levels = level_sweep(binary, params, seed=seed)
    for level, reason in zip(levels["level_dbfs"], levels["reason"]):
        if reason:
            print(f"model_sim: {level:g} dBFS is not stable: {reason}",
                  file=sys.stderr)
    result = dynamic_range(levels["level_dbfs"], levels["sndr_db"],
                           levels["stable"])
    return [("dr_db", result.dr_db), ("max_stable_dbfs", result.max_stable_dbfs)]


def resonance_figures(binary, params, fs):
    result = impulse_resonance(impulse_response(binary, params), fs)
    return [("f0_hz", result.f0_hz), ("q", result.q)]


def model_figures(params, seed=1, build_dir=None):
    """Every figure of one parameter file as (name, value) pairs."""
    start = time.monotonic()
    binary = build(build_dir)
    built = time.monotonic()
    values = model_parameters(binary, params)
    fs, band = values["fs_hz"], values["band_hz"]

    figures = []
    figures += peak_figures(binary, params, seed, fs, band)
    figures += range_figures(binary, params, seed + 2)
    figures += bench_figures(binary, params, seed + 1, fs, band)
    figures += resonance_figures(binary, params, fs)
    figures += [("build_s", built - start), ("run_s", time.monotonic() - built)]
    return figures


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m divreso.model_sim",
        description="Print the figures of the SystemVerilog model for one "
                    "parameter file.")
    parser.add_argument("params", help="parameter file of 'name = value' lines")
    parser.add_argument("--seed", type=int, default=1,
                        help="noise seed of the first record")
    parser.add_argument("--build-dir", default=None,
                        help="model build folder in place of build/model")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures = model_figures(arguments.params, arguments.seed,
                                arguments.build_dir)
    except MeasurementError as error:
        print(f"model_sim: {error}", file=sys.stderr)
        print("model_sim: no figure is printed", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
