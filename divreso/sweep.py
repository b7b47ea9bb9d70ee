# =============================================================================
# sweep.py  model sweeps at the corners and their plots
# =============================================================================

import argparse
import re
import sys
import textwrap
import time
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from divreso import MeasurementError, model_sim
from divreso.datasheet import read_values, rst_table
from divreso.spectrum import power_spectrum, sndr

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "divreso.limits.toml"

SNDR_ROW          = "sndr_peak"
TRIMMED_ROW       = "tau_trimmed"
UNTRIMMED_ROW     = "tau_untrimmed"
SPECTRUM_CORNER   = "tt"
SEED              = 1
FIGURE_INCHES     = (8.0, 5.0)
FIGURE_DPI        = 100
HISTOGRAM_BIN_PCT = 0.5

SAMPLE_WHERE = re.compile(r"^(\S+) sample (\S+)$")

# sweep() returns nan for a record without a figure and keeps no reason
NO_SNDR = (f"no SNDR: the record overloaded, passed the {model_sim.SWING_MAX_V:g} V "
           "swing bound or held no measurable tone")


class Limits(NamedTuple):
    corners: list
    sndr_min_db: float
    tau_min_pct: float
    tau_max_pct: float
    tau_samples: int


class Failure(NamedTuple):
    corner: str
    record: str
    text: str


class Spectrum(NamedTuple):
    frequency_hz: np.ndarray
    level_dbfs: np.ndarray
    tone_hz: float
    band_hz: float
    clocks: int
    sndr_db: float


# =============================================================================
# Inputs
# =============================================================================

def read_limits(path=LIMITS):
    """Corners, peak SNDR limit and time-constant window of the specification."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    rows = {row.get("name"): row for row in config.get("spec", [])}
    corners = [corner.get("name") for corner in config.get("corner", [])]
    try:
        return Limits(corners=corners,
                      sndr_min_db=float(rows[SNDR_ROW]["min"]),
                      tau_min_pct=float(rows[TRIMMED_ROW]["min"]),
                      tau_max_pct=float(rows[TRIMMED_ROW]["max"]),
                      tau_samples=int(rows[TRIMMED_ROW]["samples"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: no usable {error} in the rows "
                               f"{SNDR_ROW} and {TRIMMED_ROW}") from None


def parameter_file(signoff, corner):
    return Path(signoff) / "divreso" / "spec" / "model" / corner / "model_parameters.txt"


def values_file(signoff):
    return Path(signoff) / "divreso" / "spec" / "values.csv"


def corner_samples(values, row, corners):
    """Mismatch samples of one row, by corner, in sample order.

    values are (row, where, value, unit, netlist) tuples as read_values()
    gives them. A sample "where" reads "CORNER sample N".
    """
    found = {corner: {} for corner in corners}
    for name, where, value, _, _ in values:
        if name != row:
            continue
        if not where.split():
            raise MeasurementError(f"{row}: a value without its place")
        if len(where.split()) == 1:
            continue
        match = SAMPLE_WHERE.match(where)
        if not match:
            raise MeasurementError(f"{row}: unreadable place '{where}'")
        corner, number = match.groups()
        if not number.isdigit():
            raise MeasurementError(f"{row}: unreadable sample number in '{where}'")
        if corner not in found:
            continue
        if int(number) in found[corner]:
            raise MeasurementError(f"{row}: {where} appears twice")
        if not np.isfinite(value):
            raise MeasurementError(f"{row}: {where} is {value}")
        found[corner][int(number)] = value
    return {corner: np.array([samples[number] for number in sorted(samples)])
            for corner, samples in found.items()}


def time_constant_samples(signoff, corners):
    """tau_trimmed and tau_untrimmed samples of every corner, in percent."""
    path = values_file(signoff)
    values = read_values(path)
    for name, where, _, unit, _ in values:
        if name in (TRIMMED_ROW, UNTRIMMED_ROW) and unit != "%":
            raise MeasurementError(f"{path}: {name} at {where} is in '{unit}', not %")
    return (corner_samples(values, TRIMMED_ROW, corners),
            corner_samples(values, UNTRIMMED_ROW, corners))


# =============================================================================
# Model runs
# =============================================================================

def record_failures(corner, result):
    failures = []
    for level, stable in zip(result["level_dbfs"], result["level_stable"]):
        if not stable:
            failures.append(Failure(corner, f"level {level:g} dBFS", NO_SNDR))
    for tone, value in zip(result["tone_hz"], result["tone_sndr_db"]):
        if not np.isfinite(value):
            failures.append(Failure(corner, f"tone {tone / 1e3:.4g} kHz", NO_SNDR))
    return failures


def corner_dynamic_range(result):
    return model_sim.dynamic_range(result["level_dbfs"], result["level_sndr_db"],
                                   result["level_stable"])


def model_spectrum(binary, params, clocks, seed=SEED):
    """Output spectrum of the -3 dBFS record at the sweep's tone."""
    values = model_sim.model_parameters(binary, params)
    fs, band = values["fs_hz"], values["band_hz"]
    tone = model_sim.coherent_tone(model_sim.TONE_HZ, clocks, fs)
    record = model_sim.tone_record(
        binary, params, clocks, seed,
        amplitude_v=model_sim.level_amplitude(model_sim.PEAK_LEVEL_DBFS), fin_hz=tone)
    if record.overload_clock >= 0:
        raise MeasurementError(f"the {model_sim.PEAK_LEVEL_DBFS:g} dBFS record overloaded "
                               f"at clock {record.overload_clock}")
    result = sndr(record.bits, fs, tone, band, window=model_sim.WINDOW)
    power = power_spectrum(record.bits, model_sim.WINDOW)

    # power per bin against a full-scale sine of the bit levels
    level = 10 * np.log10(np.maximum(power / 0.5, 1e-20))
    frequency = np.arange(power.size) * fs / record.bits.size
    return Spectrum(frequency, level, tone, band, record.bits.size, result.sndr_db)


# =============================================================================
# Plots
# =============================================================================

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def new_axes():
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_INCHES, dpi=FIGURE_DPI)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    pyplot().close(figure)


def plot_level(results, sndr_min_db, path):
    figure, axes = new_axes()
    for corner, result in results.items():
        axes.plot(result["level_dbfs"], result["level_sndr_db"], marker="o",
                  markersize=3, linewidth=1, label=corner)
    axes.axhline(sndr_min_db, color="grey", linestyle="--", linewidth=0.8,
                 label=f"peak SNDR limit, {sndr_min_db:g} dB")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_tone(results, path):
    figure, axes = new_axes()
    for corner, result in results.items():
        axes.plot(result["tone_hz"] / 1e3, result["tone_sndr_db"], marker="o",
                  markersize=3, linewidth=1, label=corner)
    axes.set_xlabel("Tone frequency (kHz)")
    axes.set_ylabel(f"SNDR at {model_sim.PEAK_LEVEL_DBFS:g} dBFS (dB)")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_spectrum(spectrum, corner, path):
    figure, axes = new_axes()
    axes.semilogx(spectrum.frequency_hz[1:], spectrum.level_dbfs[1:], linewidth=0.6)
    axes.axvline(spectrum.band_hz, color="grey", linestyle="--", linewidth=0.8,
                 label=f"band edge, {spectrum.band_hz / 1e3:g} kHz")
    axes.legend(fontsize=8, loc="upper left")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power per bin (dBFS)")
    axes.set_ylim(-160, 10)
    axes.set_title(f"Model at {corner}, {spectrum.clocks} clocks, "
                   f"{spectrum.tone_hz / 1e3:.4g} kHz tone at "
                   f"{model_sim.PEAK_LEVEL_DBFS:g} dBFS, SNDR "
                   f"{spectrum.sndr_db:.1f} dB in {spectrum.band_hz / 1e3:g} kHz",
                   fontsize=9)
    save(figure, path)


def plot_time_constant(trimmed, untrimmed, limits, path):
    everything = np.concatenate([*trimmed.values(), *untrimmed.values(),
                                 [limits.tau_min_pct, limits.tau_max_pct]])
    low = HISTOGRAM_BIN_PCT * np.floor(everything.min() / HISTOGRAM_BIN_PCT - 1)
    high = HISTOGRAM_BIN_PCT * np.ceil(everything.max() / HISTOGRAM_BIN_PCT + 1)
    edges = np.arange(low, high + HISTOGRAM_BIN_PCT / 2, HISTOGRAM_BIN_PCT)
    corners = list(trimmed)

    # untrimmed samples as marks in a strip above the histogram
    figure, (strip, axes) = pyplot().subplots(
        2, 1, sharex=True, figsize=FIGURE_INCHES, dpi=FIGURE_DPI,
        gridspec_kw={"height_ratios": [1, 4]})
    for index, corner in enumerate(corners):
        color = f"C{index}"
        if trimmed[corner].size:
            axes.hist(trimmed[corner], edges, histtype="step", linewidth=1.2,
                      color=color, label=corner)
        marks = untrimmed.get(corner, np.zeros(0))
        strip.plot(marks, np.full(marks.size, index), linestyle="none", marker="|",
                   markersize=8, color=color)
    for bound in (limits.tau_min_pct, limits.tau_max_pct):
        for panel in (strip, axes):
            panel.axvline(bound, color="grey", linestyle="--", linewidth=0.8)

    strip.set_yticks(range(len(corners)), corners, fontsize=8)
    strip.set_ylim(-0.7, len(corners) - 0.3)
    strip.set_title(f"Before calibration (marks) and after (histogram), limits "
                    f"{limits.tau_min_pct:g} to {limits.tau_max_pct:g} %", fontsize=9)
    strip.grid(True, axis="x", linewidth=0.3)
    axes.set_xlabel("Time-constant error (%)")
    axes.set_ylabel(f"Samples per {HISTOGRAM_BIN_PCT:g} % bin")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, path)


# =============================================================================
# Record
# =============================================================================

def number(value, digits=1):
    return f"{value:.{digits}f}" if np.isfinite(value) else "failed"


def sweep_cell(results, corner, key, index):
    if corner not in results:
        return "not swept"
    return number(results[corner][key][index])


def level_table(results, corners):
    if not results:
        return "No corner was swept against level."
    first = next(iter(results.values()))
    body = [[f"{level:g}"] + [sweep_cell(results, corner, "level_sndr_db", index)
                              for corner in corners]
            for index, level in enumerate(first["level_dbfs"])]
    return rst_table(f"SNDR (dB) against input level, "
                     f"{first['level_tone_hz'] / 1e3:.4g} kHz tone",
                     ["Level (dBFS)"] + list(corners), body)


def tone_table(results, corners):
    if not results:
        return "No corner was swept against tone frequency."
    first = next(iter(results.values()))
    body = [[f"{tone / 1e3:.4g}"] + [sweep_cell(results, corner, "tone_sndr_db", index)
                                     for corner in corners]
            for index, tone in enumerate(first["tone_hz"])]
    return rst_table(f"SNDR (dB) against tone frequency, "
                     f"{model_sim.PEAK_LEVEL_DBFS:g} dBFS",
                     ["Tone (kHz)"] + list(corners), body)


def range_table(results, ranges, corners):
    body = []
    for corner in corners:
        result = ranges.get(corner)
        if result is None:
            body.append([corner] + 3 * ["failed" if corner in results else "not swept"])
        else:
            body.append([corner, f"{result.dr_db:.1f}", f"{result.max_stable_dbfs:g}",
                         f"{result.zero_sndr_dbfs:.1f}"])
    return rst_table("Dynamic range of the level sweep",
                     ["Corner", "Dynamic range (dB)", "Highest stable level (dBFS)",
                      "Level of 0 dB SNDR (dBFS)"], body)


def time_constant_table(trimmed, untrimmed, corners):
    def span(samples):
        if not samples.size:
            return "none"
        return f"{samples.min():.2f} to {samples.max():.2f}"

    body = [[corner, str(trimmed[corner].size), span(trimmed[corner]),
             span(untrimmed[corner])] for corner in corners]
    return rst_table("Time-constant error of the mismatch samples (%)",
                     ["Corner", "Samples", "After calibration", "Before calibration"],
                     body)


def failure_table(failures):
    if not failures:
        return "Every record of every corner gave its figure."
    return rst_table("Failures", ["Corner", "Record", "Failure"],
                     [[failure.corner, failure.record, failure.text]
                      for failure in failures])


def record_text(run, clocks, corners, results, ranges, samples, failures):
    parts = [f".. Generated by python3 -m divreso.sweep from the sign-off run {run}.",
             ".. Edit the generator, not this file.", "",
             textwrap.fill(
                 f"Every record holds {clocks} clocks after {model_sim.SETTLE_CLOCKS} "
                 f"clocks of settling, and its SNDR is measured with a "
                 f"{model_sim.WINDOW} window over the band of the parameter file. "
                 "A level or tone whose record gave no SNDR reads \"failed\" and "
                 "is listed under the failures.", 79), "",
             level_table(results, corners), "",
             range_table(results, ranges, corners), "",
             tone_table(results, corners), ""]
    if samples is not None:
        parts += [time_constant_table(*samples, corners), ""]
    parts += [failure_table(failures), ""]
    return "\n".join(parts)


# =============================================================================
# Command
# =============================================================================

def sweep_corners(signoff, corners, clocks, binary, failures):
    """Sweep results and dynamic ranges of the corners that could be swept."""
    results, ranges = {}, {}
    for corner in corners:
        params = parameter_file(signoff, corner)
        if not params.is_file():
            failures.append(Failure(corner, "sweep",
                                    f"not swept, no parameter file at {params}"))
            continue

        started = time.monotonic()
        try:
            fs = model_sim.model_parameters(binary, params)["fs_hz"]
            result = model_sim.sweep(params, clocks=clocks, seed=SEED, binary=binary)
        except MeasurementError as error:
            failures.append(Failure(corner, "sweep", f"not swept, {error}"))
            continue
        result["level_tone_hz"] = model_sim.coherent_tone(model_sim.TONE_HZ, clocks, fs)
        results[corner] = result
        failures += record_failures(corner, result)

        try:
            ranges[corner] = corner_dynamic_range(result)
        except MeasurementError as error:
            failures.append(Failure(corner, "dynamic range",
                                    str(error).removeprefix("dynamic range: ")))
        print(f"sweep: {corner} swept in {time.monotonic() - started:.1f} s")
    return results, ranges


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m divreso.sweep",
        description="Sweep the model at every corner of a sign-off run and write "
                    "the plots and the record of the sweeps.")
    parser.add_argument("--signoff", required=True,
                        help="signoff's output folder (build/signoff)")
    parser.add_argument("--run", required=True,
                        help="the sign-off run, as the record names it")
    parser.add_argument("--out", required=True, help="folder of the plots and record")
    parser.add_argument("--clocks", type=int, default=model_sim.RECORD_CLOCKS,
                        help="clocks of every record")
    parser.add_argument("--build-dir", default=None,
                        help="model build folder in place of build/model")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    started = time.monotonic()
    out = Path(arguments.out)
    failures = []

    try:
        if not Path(arguments.signoff).is_dir():
            raise MeasurementError(f"no sign-off output at {arguments.signoff}")
        limits = read_limits()
        out.mkdir(parents=True, exist_ok=True)
        binary = model_sim.build(arguments.build_dir)
    except (MeasurementError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        print("sweep: nothing was swept", file=sys.stderr)
        return 1
    corners = limits.corners

    results, ranges = sweep_corners(arguments.signoff, corners, arguments.clocks,
                                    binary, failures)
    complete = len(results) == len(corners)
    if results:
        plot_level(results, limits.sndr_min_db, out / "model_sndr_level.png")
        plot_tone(results, out / "model_sndr_tone.png")

    if SPECTRUM_CORNER in results:
        try:
            spectrum = model_spectrum(binary, parameter_file(arguments.signoff,
                                                             SPECTRUM_CORNER),
                                      arguments.clocks)
            plot_spectrum(spectrum, SPECTRUM_CORNER,
                          out / f"model_spectrum_{SPECTRUM_CORNER}.png")
        except MeasurementError as error:
            failures.append(Failure(SPECTRUM_CORNER, "spectrum", str(error)))
            complete = False

    samples = None
    try:
        samples = time_constant_samples(arguments.signoff, corners)
    except MeasurementError as error:
        failures.append(Failure("every corner", "time-constant samples", str(error)))
        complete = False
    if samples is not None:
        trimmed, untrimmed = samples
        for corner in corners:
            for row, found in ((TRIMMED_ROW, trimmed), (UNTRIMMED_ROW, untrimmed)):
                if found[corner].size != limits.tau_samples:
                    failures.append(Failure(
                        corner, row, f"{found[corner].size} samples, "
                                     f"{limits.tau_samples} expected"))
        if any(found.size for found in trimmed.values()):
            plot_time_constant(trimmed, untrimmed, limits, out / "tau_histogram.png")
        else:
            complete = False

    (out / "sweep_results.rst").write_text(
        record_text(arguments.run, arguments.clocks, corners, results, ranges,
                    samples, failures))
    for failure in failures:
        print(f"sweep: {failure.corner}, {failure.record}: {failure.text}",
              file=sys.stderr)
    print(f"sweep: {len(results)} of {len(corners)} corners swept, "
          f"{len(failures)} failures, {time.monotonic() - started:.1f} s")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
