# =============================================================================
# modulator_post.py  figures of the whole-circuit transient
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from divreso import MeasurementError
from divreso.power import average_power
from divreso.spectrum import sndr
from divreso.traces import check_trace, clip, rising_crossings, window_mean
from divreso.validity import peak_swing, valid_time
from divreso.wrdata import read_wrdata

COLUMNS = ("time", "rstn", "ready", "clk", "dout", "outp", "outn", "inp", "inn",
           "vdd_pin", "i_vdd", "vrefp_pin", "i_vrefp", "vrefn_pin", "i_vrefn",
           "iref_pin", "i_iref")

SUPPLY_PINS = (("vdd_pin", "i_vdd"), ("vrefp_pin", "i_vrefp"),
               ("vrefn_pin", "i_vrefn"), ("iref_pin", "i_iref"))

# DOUT is read well after the SR latch has settled on the rising edge
SAMPLE_PHASE = 0.6

# The specification's clock, to which power is normalised at other rates
NOMINAL_FS = 4e6

# A shorter record is a short run for reset release, swing and power, and
# holds too little of the tone for a spectrum.
SPECTRUM_MIN_CLOCKS = 1000


def environment_number(name, default, kind=float):
    text = os.environ.get(name, "")
    if text == "":
        return default
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"modulator_post: {name}={text!r} is not a number")
    if kind is int:
        if value != round(value):
            raise SystemExit(f"modulator_post: {name}={text!r} is not whole")
        return int(round(value))
    return value


def parse_arguments(argv):
    fs = environment_number("SIGNOFF_FCLK", NOMINAL_FS)
    parser = argparse.ArgumentParser(
        prog="python3 -m divreso.modulator_post",
        description="Print the figures of the modulator bench from "
                    "modulator.dat in $SIGNOFF_DIR (else the current folder). "
                    "The clock and record length default to SIGNOFF_FCLK and "
                    "SIGNOFF_NREC, as the bench's parameters fclk and nrec.")
    parser.add_argument("file", nargs="?", default=None,
                        help="data file in place of $SIGNOFF_DIR/modulator.dat")
    parser.add_argument("--fs", type=float, default=fs, help="clock, Hz")
    parser.add_argument("--fin", type=float, default=None,
                        help="tone, Hz (default 20 kHz scaled with the clock)")
    parser.add_argument("--nfft", type=int,
                        default=environment_number("SIGNOFF_NREC", 2000, int),
                        help="clocks in the conversion record")
    parser.add_argument("--settle-clocks", type=int, default=120,
                        help="record start after RSTN rises, clocks")
    parser.add_argument("--band", type=float, default=None,
                        help="signal band, Hz (default fs/80, OSR 40)")
    parser.add_argument("--window", default="hann", help="FFT window")
    parser.add_argument("--swing-max", type=float, default=0.6,
                        help="differential output bound, V")
    parser.add_argument("--track-window", type=int, default=40,
                        help="bit density window, clocks")
    parser.add_argument("--track-tol", type=float, default=0.1,
                        help="bit density tolerance, of full scale")
    parser.add_argument("--dac-duty", type=float, default=0.75,
                        help="DAC pulse width, of a clock period")
    arguments = parser.parse_args(argv)
    if arguments.fin is None:
        arguments.fin = 20e3 * arguments.fs / NOMINAL_FS
    if arguments.band is None:
        arguments.band = arguments.fs / 80
    return arguments


def data_path(arguments):
    if arguments.file:
        return Path(arguments.file)
    return Path(os.environ.get("SIGNOFF_DIR") or ".") / "modulator.dat"


# -----------------------------------------------------------------------------
# Timing of the record
# -----------------------------------------------------------------------------

class Record:
    """Clock instants of the run, found from RSTN and CLK."""

    def __init__(self, data, arguments):
        self.data = data
        period = 1 / arguments.fs
        self.period = period
        time = data["time"]
        check_trace(time, data["vdd_pin"], "vdd_pin")
        self.vdd = window_mean(time, data["vdd_pin"], time[0], time[-1],
                               "vdd_pin")
        if self.vdd <= 0:
            raise MeasurementError(
                f"vdd_pin averages {self.vdd:.3g} V, the supply is not up")
        threshold = self.vdd / 2

        releases = rising_crossings(time, data["rstn"], threshold, "rstn")
        if releases.size == 0:
            raise MeasurementError("rstn never rises")
        self.release = releases[0]

        settle_clocks = arguments.settle_clocks

        # clock phase from the CLK trace itself
        edges = rising_crossings(time, data["clk"], threshold, "clk")
        edges = edges[edges > self.release - period / 2]
        if edges.size < 2:
            raise MeasurementError("clk has no rising edges after RSTN rises")
        offsets = edges - np.round(edges / period) * period
        phase = float(np.median(offsets))
        if abs(phase) > 0.1 * period or np.any(
                np.abs(offsets - phase) > 0.05 * period):
            raise MeasurementError(
                f"clk rising edges are not at multiples of 1/fs = "
                f"{period * 1e9:.4g} ns")

        release_clock = int(round((self.release - phase) / period))
        if abs(self.release - phase - release_clock * period) > 0.25 * period:
            raise MeasurementError(
                f"rstn rises at {self.release * 1e6:.6g} us, not on a clock edge")
        self.first_clock = release_clock
        self.record_clock = release_clock + settle_clocks
        self.last_clock = self.record_clock + arguments.nfft
        self.phase = phase
        self.start = self.record_clock * period + phase
        self.end = self.last_clock * period + phase

        if self.end + SAMPLE_PHASE * period > time[-1]:
            raise MeasurementError(
                f"data ends at {time[-1] * 1e6:.6g} us, the conversion record "
                f"runs to {self.end * 1e6:.6g} us (truncated run?)")
        in_record = edges[(edges > self.start - period / 2)
                          & (edges < self.end - period / 2)]
        if in_record.size != arguments.nfft:
            raise MeasurementError(
                f"clk has {in_record.size} rising edges in the conversion "
                f"record, {arguments.nfft} expected at fs = {arguments.fs:g} Hz")

    def sample_times(self, first_clock, last_clock):
        clocks = np.arange(first_clock, last_clock)
        return (clocks + SAMPLE_PHASE) * self.period + self.phase

    def bits(self, times):
        dout = np.interp(times, self.data["time"], self.data["dout"])
        return np.where(dout > self.vdd / 2, 1.0, -1.0)

    def differential(self, positive, negative, times=None):
        values = self.data[positive] - self.data[negative]
        if times is None:
            return values
        return np.interp(times, self.data["time"], values)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def measure_valid_time(record, arguments):
    data = record.data
    times = record.sample_times(record.first_clock, record.last_clock)
    reference = (window_mean(data["time"], data["vrefp_pin"], record.start,
                             record.end, "vrefp_pin")
                 - window_mean(data["time"], data["vrefn_pin"], record.start,
                               record.end, "vrefn_pin"))

    # Track the input against the DAC full scale (duty times VREFP - VREFN,
    # 0.6 V with R1 = Rdac), not the 1 Vpp input full scale. The RZ DAC sets
    # the input that drives the bit density to +1.
    density_full_scale = arguments.dac_duty * reference
    if density_full_scale <= 0:
        raise MeasurementError(
            f"VREFP - VREFN is {reference:.3g} V, the DAC has no reference")
    t, vdiff = clip(data["time"], record.differential("outp", "outn"),
                    data["time"][0], record.end, "outp - outn")
    seconds = valid_time(t, vdiff, times, record.bits(times), times,
                         record.differential("inp", "inn", times),
                         record.release, density_full_scale,
                         swing_max=arguments.swing_max,
                         window=arguments.track_window,
                         tolerance=arguments.track_tol)
    return seconds * 1e6


def measure_swing(record):
    return peak_swing(record.data["time"], record.differential("outp", "outn"),
                      record.start, record.end)


def measure_power(record):
    data = record.data
    pins = [(data[voltage], data[current]) for voltage, current in SUPPLY_PINS]
    return average_power(data["time"], pins, record.start, record.end) * 1e6


def measure_spectrum(record, arguments):
    times = record.sample_times(record.record_clock, record.last_clock)
    return sndr(record.bits(times), arguments.fs, arguments.fin,
                arguments.band, window=arguments.window)


def measure_ready(record):
    data = record.data
    rises = rising_crossings(data["time"], data["ready"], record.vdd / 2,
                             "ready")
    rises = rises[rises > record.release]
    if rises.size == 0:
        raise MeasurementError("ready never rises after rstn")
    if rises[0] > record.start:
        raise MeasurementError(
            f"ready rises at {rises[0] * 1e6:.6g} us, after the conversion "
            f"record starts at {record.start * 1e6:.6g} us")
    return (rises[0] - record.release) * 1e6


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        data = read_wrdata(data_path(arguments), COLUMNS)
        record = Record(data, arguments)
    except MeasurementError as error:
        print(f"modulator_post: {error}", file=sys.stderr)
        return 1

    spectrum = {}

    def spectrum_figure(field):
        if not spectrum:
            spectrum["result"] = measure_spectrum(record, arguments)
        return getattr(spectrum["result"], field)

    # READY first: a record whose calibration never ended holds the loop in
    # reset, and every other figure of it would be meaningless.
    # Reset release in clocks and power at the specification's clock are the
    # forms that hold at every rate.
    clocks_per_us = arguments.fs * 1e-6
    figures = [
        ("ready_us",      lambda: measure_ready(record)),
        ("t_valid_us",    lambda: measure_valid_time(record, arguments)),
        ("t_valid_clk",   lambda: values_by_name["t_valid_us"] * clocks_per_us),
        ("vout_pk",       lambda: measure_swing(record)),
        ("power_uw",      lambda: measure_power(record)),
        ("power_norm_uw", lambda: values_by_name["power_uw"]
                                  * NOMINAL_FS / arguments.fs),
    ]
    if arguments.nfft >= SPECTRUM_MIN_CLOCKS:
        figures += [
            ("sndr_db", lambda: spectrum_figure("sndr_db")),
            ("hd3_dbc", lambda: spectrum_figure("hd3_dbc")),
        ]
    else:
        print(f"modulator_post: note: a record of {arguments.nfft} clocks is "
              "a short run, so no spectrum is taken", file=sys.stderr)
    values_by_name = {}
    values = []
    for name, measure in figures:
        try:
            values_by_name[name] = measure()
            values.append((name, values_by_name[name]))
        except MeasurementError as error:
            print(f"modulator_post: {name}: {error}", file=sys.stderr)
            print("modulator_post: the record fails, no figure is printed",
                  file=sys.stderr)
            return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
