#!/usr/bin/env python3
# =============================================================================
# model.py  block runs at the corner, then the modulator model
# =============================================================================

import importlib.util
import math
import os
import re
import sys
import time
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from divreso import MeasurementError  # noqa: E402
from divreso import blockfit, model_sim  # noqa: E402
from divreso.wrdata import read_wrdata  # noqa: E402

# the band is fclk/80 at every rate, 50 kHz at 4 MHz
OSR = 40
# at 8 MHz the same records are read in 50 kHz too, at OSR 80
OSR80_RATE_HZ = 8e6
OSR80_BAND_HZ = 50e3
SWING_V = 0.6
# the cubic is fitted over the swing of conversion with room, short of the
# output stage's own limit near 0.6 V at fast_hot
CUBIC_SWING_V = 0.4
# the op-amp DC sweep closes the loop at a gain of 100
DC_LOOP_GAIN = 100
# inductors of the op-amp AC deck's DC loop
DC_LOOP_HENRY = 1e6
AMP_FIT_TOP_HZ = 50e6
# op-amp input admittance, fitted from here at 4 MHz
INPUT_FIT_FROM_HZ = 5e3
COMPARATOR_DELAY_CLOCKS = 5
DAC_FIRST_CLOCK = 2
DAC_CLOCKS = 4
OUTPUT_LOAD = "20f"
MODEL_SEED = 1
STEPS_PER_CLOCK = 64


def load_trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load_trim_bench()


def fail(message):
    print(f"model bench failed: {message}", file=sys.stderr)
    sys.exit(1)


class Run:
    """Sign-off files and rate of one run, for the block decks."""

    def __init__(self, folder, header, netlist, fclk):
        self.folder, self.header, self.netlist, self.fclk = folder, header, netlist, fclk

    def deck(self, name, **parameters):
        """Fills the deck of benches/ and runs it in the run folder."""
        filled = trim.fill_deck(name, self.folder, self.header, self.netlist,
                                {"fclk": f"{self.fclk:.8g}", **parameters})
        return trim.run_ngspice(filled)


# =============================================================================
# Block runs
# =============================================================================

NETWORK_PORTS = ("in", "sum", "out")


def network_run(run, code):
    run.deck("model_network.spice", trim_code=str(code))
    runs = {}
    for port in NETWORK_PORTS:
        runs[port] = read_wrdata(run.folder / f"network_{port}.dat", ["frequency", "x", "y", "i_in", "i_sum"])
    return blockfit.fit_network(runs)


def input_admittance(frequency, vin, vout, iin, inductance):
    """Half-circuit admittance of the op-amp input in the AC deck.

    The drive current iin also feeds the DC-loop inductor from the output,
    whose current (vout - vin) / (2 j w L) is added back, so the admittance
    holds no trace of the bench's DC loop.
    """
    jw = 2j * np.pi * np.asarray(frequency)
    return (iin + (vout - vin) / (2 * jw * inductance)) / (vin / 2)


def amp_runs(run, code, load):
    run.deck("model_amp_ac.spice", trim_code=str(code), load=load, ldc=f"{DC_LOOP_HENRY:g}")
    ac = read_wrdata(run.folder / "amp_ac.dat", ["frequency", "vin", "vout", "iin"])
    # The fit stops at 50 MHz, four times the loop crossing at 8 MHz, because
    # the model's step would not resolve what lies above.
    gain = ac["vout"] / ac["vin"]
    amplifier = blockfit.fit_amplifier(ac["frequency"], gain, f_hi=AMP_FIT_TOP_HZ)

    # Below a few kHz the current of the bench's DC loop outweighs that of
    # the input, so the fit starts above, at a frequency that scales with
    # the band.
    scale = run.fclk / trim.NOMINAL_FCLK_HZ
    admittance = blockfit.fit_input(ac["frequency"],
                                    input_admittance(ac["frequency"], ac["vin"], ac["vout"], ac["iin"], DC_LOOP_HENRY),
                                    gain, f_lo=INPUT_FIT_FROM_HZ * scale, f_hi=AMP_FIT_TOP_HZ)

    # the closed-loop gain takes the output across 1.5 times the swing
    sweep = 1.5 * SWING_V / DC_LOOP_GAIN
    run.deck("model_amp_dc.spice", trim_code=str(code), load=load, sweep_v=f"{sweep:.5g}")
    dc = read_wrdata(run.folder / "amp_dc.dat", ["vin", "vout"])
    transfer = blockfit.fit_cubic(dc["vin"], dc["vout"], swing=CUBIC_SWING_V)
    return amplifier, admittance, transfer


def comparator_run(run, vdd):
    run.deck("model_comparator.spice")
    data = read_wrdata(run.folder / "comparator.dat", ["time", "v(clki)", "v(bit)", "v(diff)"])
    return blockfit.comparator_timing(data["time"], data["v(clki)"], data["v(bit)"], data["v(diff)"], vdd,
                                      COMPARATOR_DELAY_CLOCKS, 1 / run.fclk)


def dac_run(run):
    run.deck("model_dac.spice", dac_first=str(DAC_FIRST_CLOCK), dac_clocks=str(DAC_CLOCKS))
    data = read_wrdata(run.folder / "dac.dat", ["time", "idac"])
    return blockfit.dac_pulse(data["time"], data["idac"], 1 / run.fclk, DAC_FIRST_CLOCK, DAC_CLOCKS)


def noise_run(run, code):
    log = run.deck("model_noise.spice", trim_code=str(code))
    found = re.search(r"^noise_total (\S+)", log, re.M)
    try:
        value = float(found[1])
    except (TypeError, ValueError):
        fail("the noise run printed no total")
    if not value > 0:
        fail(f"the noise run printed a total of {found[1]}")
    return value


# =============================================================================
# Parameters of the model
# =============================================================================

def corner_parameter(name):
    for key, value in os.environ.items():
        if key.upper() == f"SIGNOFF_{name.upper()}":
            try:
                return float(value)
            except ValueError:
                fail(f"{key} is {value!r}, not a number")
    fail(f"SIGNOFF_{name.upper()} is not set; run it through signoff")


def model_parameters(network, amplifier, admittance, transfer, comparator, pulse, noise, vrefp, vrefn, fclk):
    poles = amplifier.poles_hz
    zeros = amplifier.zeros_hz
    return {
        "fs_hz":              fclk,
        "band_hz":            fclk / (2 * OSR),
        "r1_ohm":             network.r1,
        "r2_ohm":             network.r2,
        "r3_ohm":             network.r3,
        "r4_ohm":             network.r4,
        "r5_ohm":             network.r5,
        "r6_ohm":             network.r6,
        "r7_ohm":             network.r7,
        "c1_f":               network.c1,
        "c2_f":               network.c2,
        "c3_f":               network.c3,
        "csum_f":             network.csum + admittance.c_hf,
        "cx_f":               network.cx,
        "cy_f":               network.cy,
        "c4mid_f":            network.c4mid,
        "cin_out_f":          admittance.c_output,
        "cmiller_f":          admittance.c_miller,
        "miller_pole_hz":     admittance.miller_pole_hz,
        "rdac_ohm":           (vrefp - vrefn) / 2 / pulse.current_a,
        "amp_gain":           amplifier.gain,
        "amp_pole1_hz":       poles[0],
        "amp_pole2_hz":       poles[1] if len(poles) > 1 else 0,
        "amp_pole3_hz":       poles[2] if len(poles) > 2 else 0,
        "amp_pole4_hz":       poles[3] if len(poles) > 3 else 0,
        "amp_zero_hz":        zeros[0] if zeros else 0,
        "amp_zero2_hz":       zeros[1] if len(zeros) > 1 else 0,
        "amp_zero3_hz":       zeros[2] if len(zeros) > 2 else 0,
        "amp_cubic_per_v2":   transfer.cubic_per_v2,
        "cmp_delay_s":        comparator.delay_s,
        "cmp_offset_v":       comparator.offset_v,
        "dac_current_a":      pulse.current_a,
        "dac_on_s":           pulse.on_s,
        "dac_off_s":          pulse.off_s,
        "dac_tau_on_s":       pulse.tau_on_s,
        "dac_tau_off_s":      pulse.tau_off_s,
        "noise_vrms":         noise,
        "steps_per_clock":    STEPS_PER_CLOCK,
    }


def write_parameters(path, parameters, corner):
    lines = [f"# model parameters from the block runs at {corner}, written by benches/model.py"]
    lines += [f"{name:<20} = {value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def steps_per_clock(binary, parameter_file, parameters, where, fclk):
    """RK4 steps in a clock: at least STEPS_PER_CLOCK, as many more as a
    slower clock needs to keep the step of 4 MHz, and as many as the
    model's own stability check asks for."""
    base = max(STEPS_PER_CLOCK, math.ceil(STEPS_PER_CLOCK * trim.NOMINAL_FCLK_HZ / fclk))
    write_parameters(parameter_file, {**parameters, "steps_per_clock": model_sim.MAX_STEPS}, where)
    needed = model_sim.model_parameters(binary, parameter_file)["steps_needed"]
    return max(base, int(needed))


# =============================================================================
# Bench
# =============================================================================

def model_resonance(binary, parameter_file, fclk):
    try:
        return model_sim.impulse_resonance(model_sim.impulse_response(binary, parameter_file), fclk), None
    except MeasurementError as error:
        return None, str(error)


def main():
    started = time.time()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except (KeyError, ValueError) as error:
        fail(f"run it through signoff, which sets {error}")
    vrefp = corner_parameter("vrefp")
    vrefn = corner_parameter("vrefn")
    fclk = trim.rate()
    band = fclk / (2 * OSR)
    nominal = fclk == trim.NOMINAL_FCLK_HZ
    run = Run(folder, header, netlist, fclk)

    try:
        # trim search, then the core's own AC at its code for the comparison
        trim.compile_logic(folder)
        code = trim.read_search(trim.run_ngspice(trim.write_search_deck(folder, header, netlist, fclk)), vdd, fclk)
        trim.run_ngspice(trim.write_ac_deck(folder, header, netlist, fclk, code))

        network = network_run(run, code)
        amplifier, admittance, transfer = amp_runs(run, code, OUTPUT_LOAD)
        comparator = comparator_run(run, vdd)
        pulse = dac_run(run)
        noise = noise_run(run, code)
    except MeasurementError as error:
        fail(str(error))
    blocks_s = time.time() - started

    parameters = model_parameters(network, amplifier, admittance, transfer, comparator, pulse, noise,
                                  vrefp, vrefn, fclk)
    parameter_file = folder / "model_parameters.txt"
    where = f"{corner}, {fclk / 1e6:g} MHz"

    # The whole-circuit condition is a row at 4 MHz only, so the other rates
    # leave out its record to keep the run short.
    model_started = time.time()
    other_bands = [OSR80_BAND_HZ] if fclk == OSR80_RATE_HZ else []
    try:
        binary = model_sim.build()
        parameters["steps_per_clock"] = steps_per_clock(binary, parameter_file, parameters, where, fclk)
        write_parameters(parameter_file, parameters, where)
        figures = model_sim.peak_figures(binary, parameter_file, MODEL_SEED, fclk, band, other_bands)
    except MeasurementError as error:
        fail(f"model: {error}")
    # A loop that overloads at low levels has no dynamic range, and one that
    # overloads in the whole-circuit condition no SNDR there. Either leaves
    # its own row unmeasured, which fails it, while the peak SNDR stands.
    extra = [("dynamic range", lambda: model_sim.range_figures(binary, parameter_file, MODEL_SEED + 2))]
    if nominal:
        extra.append(("whole-circuit condition", lambda: model_sim.bench_figures(
            binary, parameter_file, MODEL_SEED + 1, fclk, band)))
    for name, figure_of in extra:
        try:
            figures += figure_of()
        except MeasurementError as error:
            print(f"model bench: no {name}: {error}", file=sys.stderr)
    figures = dict(figures)

    # The resonance of the model comes from its own impulse response, and the
    # AC run of the same netlist at the same code only judges it. A pair that
    # either fit cannot find leaves resonance_agreement unmeasured, which
    # fails that row, while the SNDR figures still stand.
    resonance, model_error = model_resonance(binary, parameter_file, fclk)
    measured, core_error = trim.resonance_of(folder / "ac_trimmed.dat")
    model_s = time.time() - model_started

    print(f"sndr_db = {figures['sndr_db']:.4f}")
    print(f"sndr_spread_db = {figures['sndr_spread_db']:.4f}")
    if other_bands:
        print(f"sndr_osr80_db = {figures[model_sim.band_name(OSR80_BAND_HZ)]:.4f}")
    for name in ("dr_db", "sndr_wc_db"):
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    print(f"hd3_dbc = {figures['hd3_dbc']:.4f}")
    print(f"vout_pk = {figures['vout_pk']:.5g}")
    # -1 when the -3 dBFS records never overload; otherwise their SNDR above
    # was read with the op-amp output held at its rails
    print(f"overload_clock = {figures['overload_clock']:.0f}")
    if resonance:
        print(f"f0_khz = {resonance.f0_hz / 1e3:.4f}")
        print(f"q = {resonance.q:.4g}")
    if measured:
        print(f"f0_ac_khz = {measured.f0_hz / 1e3:.4f}")
        print(f"q_ac = {measured.q:.4g}")
    if resonance and measured:
        print(f"f0_error_pct = {(resonance.f0_hz / measured.f0_hz - 1) * 100:.4f}")
    for source, error in (("model", model_error), ("core AC run", core_error)):
        if error:
            print(f"model bench: no resonance from the {source}: {error}", file=sys.stderr)
    print(f"trim_code = {code}")
    print(f"amp_gain = {amplifier.gain:.5g}")
    print(f"amp_misfit_pct = {100 * amplifier.misfit:.3g}")
    print(f"input_misfit_pct = {100 * admittance.misfit:.3g}")
    print(f"r4_over_r5 = {network.r4 / network.r5:.5f}")
    print(f"cmp_delay_ns = {comparator.delay_s * 1e9:.4g}")
    print(f"dac_current_ua = {pulse.current_a * 1e6:.5g}")
    print(f"noise_uv = {noise * 1e6:.4g}")
    print(f"blocks_s = {blocks_s:.1f}")
    print(f"model_s = {model_s:.1f}")


if __name__ == "__main__":
    main()
