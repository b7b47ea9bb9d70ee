#!/usr/bin/env python3
# =============================================================================
# model.py  block runs at the corner, then the modulator model
# =============================================================================

import importlib.util
import os
import re
import sys
import time
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from divreso import MeasurementError  # noqa: E402
from divreso import blockfit, model_sim  # noqa: E402
from divreso.wrdata import read_wrdata  # noqa: E402

CLOCK_S = 250e-9
BAND_HZ = 50e3
SWING_V = 0.6
# the cubic is fitted over the swing of conversion with room, short of the
# output stage's own limit near 0.6 V at fast_hot
CUBIC_SWING_V = 0.4
COMPARATOR_DELAY_CLOCKS = 5
COMPARATOR_RAMP_CLOCKS = 40
COMPARATOR_RAMP_V = 2e-3
DAC_FIRST_CLOCK = 2
DAC_CLOCKS = 4
OUTPUT_LOAD = "20f"
MODEL_SEED = 1


def load_trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load_trim_bench()


def fail(message):
    print(f"model bench failed: {message}", file=sys.stderr)
    sys.exit(1)


# =============================================================================
# Decks
# =============================================================================

COMMON = """\
.include "{header}"
.include "{netlist}"

""" + trim.SUPPLIES

# Every port of the network is held by a source, the op-amp input too, so
# the op-amp's own output current goes into the output sources and the
# network is seen alone. Three differential drives, one port at a time.
NETWORK_DECK = """DIVRESO model network
* =============================================================================
* network.sp  element values of the loop filter at the code
* =============================================================================

{common}
{code}
vinp   inp    0      dc {{(vrefp+vrefn)/2}} ac 0
vinn   inn    0      dc {{(vrefp+vrefn)/2}} ac 0
vsump  sump   0      dc {{(vrefp+vrefn)/2}} ac 0
vsumn  sumn   0      dc {{(vrefp+vrefn)/2}} ac 0
voutp  outp   0      dc {{(vrefp+vrefn)/2}} ac 0
voutn  outn   0      dc {{(vrefp+vrefn)/2}} ac 0
vainp  ainp   0      dc {{(vrefp+vrefn)/2}}
vainn  ainn   0      dc {{(vrefp+vrefn)/2}}
xres vdd 0 inp inn sump sumn ainp ainn outp outn vcm ib t0 t1 t2 en4 en2 rst resonator

.control
set wr_singlescale
set wr_vecnames
save v(xres.vxp) v(xres.vxn) v(xres.vyp) v(xres.vyn) i(vinp) i(vinn) i(vsump) i(vsumn)
{drives}.endc

.end
"""

# The core of the op-amp runs, with its summing nodes held as the loop holds
# them in conversion, so the output sees the load it drives there.
AMP_CORE = """\
rinp   vcm    inp    1k
rinn   vcm    inn    1k
vsump  sump   0      dc {{(vrefp+vrefn)/2}}
vsumn  sumn   0      dc {{(vrefp+vrefn)/2}}
xres vdd 0 inp inn sump sumn ainp ainn outp outn vcm ib t0 t1 t2 en4 en2 rst resonator
clp    outp   0      {load}
cln    outn   0      {load}
"""

# The op-amp input is driven through large capacitors and the 1 MH inductors
# close its DC loop, so the gain is read as a ratio of node voltages.
AMP_AC_DECK = """DIVRESO model op-amp AC
* =============================================================================
* amp_ac.sp  op-amp gain in its network load
* =============================================================================

{common}
{code}
{core}
vacp   acp    0      dc 0 ac 0.5
vacn   acn    0      dc 0 ac 0.5 180
cacp   acp    ainp   1
cacn   acn    ainn   1
ldcp   outp   ainp   1meg
ldcn   outn   ainn   1meg

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ainp) v(ainn) i(vacp) i(vacn)
ac dec 20 10 1g
let vin = v(ainp) - v(ainn)
let vout = v(outp) - v(outn)
let iin = (i(vacn) - i(vacp)) / 2
wrdata amp_ac.dat vin vout iin
.endc

.end
"""

# Closed loop at DC through 100 MOhm against 1 MOhm, so the output sweeps the
# swing while the input difference is read where the op-amp sees it.
AMP_DC_DECK = """DIVRESO model op-amp DC
* =============================================================================
* amp_dc.sp  op-amp transfer across the output swing
* =============================================================================

{common}
{code}
{core}
vsw    sw     0      dc 0
esp    srcp   vcm    sw  0  0.5
esn    srcn   vcm    sw  0 -0.5
rgp    srcp   ainp   1meg
rgn    srcn   ainn   1meg
rfp    outp   ainp   100meg
rfn    outn   ainn   100meg

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ainp) v(ainn)
dc vsw -{sweep} {sweep} {step}
let vin = v(ainp) - v(ainn)
let vout = v(outp) - v(outn)
wrdata amp_dc.dat vin vout
.endc

.end
"""

# The quantizer as it sits in the modulator, with the clock through its
# buffer. Alternating clocks of +/-1 mV for the delay, then a slow ramp
# for the offset.
COMPARATOR_DECK = """DIVRESO model comparator
* =============================================================================
* comparator.sp  StrongARM and SR latch, delay and offset
* =============================================================================

{common}
vclk   clk_s  0      pulse(0 {{vdd}} {first_edge} 1n 1n {high} {clock})
rclk   clk_s  clk    50
xbclk  clk    0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_2
cwclk  clki   0      20f
vdiff  diff   0      pwl({pwl})
esp    inp    vcm    diff 0  0.5
esn    inn    vcm    diff 0 -0.5
xcmp vdd 0 inp inn clki cmpp cmpn strongarm
xlat vdd 0 cmpn cmpp bit bitb srlatch
cwbit  bit    0      5f
cwbitb bitb   0      5f
cdacp  bit    0      {dac_load}
cdacn  bitb   0      {dac_load}

* A decision on 1 mV needs node voltages far finer than the default
* tolerance, which is about 1 mV at mid-rail.
.options reltol=1e-6 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save v(clki) v(bit) v(bitb) v(diff)
tran 0.05n {stop} 0 0.5n
wrdata comparator.dat v(clki) v(bit) v(bitb) v(diff)
.endc

.end
"""

# The summing nodes are held at the common mode, as the op-amp holds them in
# conversion, and the current into them is the DAC's, read as the current
# that their sources sink.
DAC_DECK = """DIVRESO model DAC
* =============================================================================
* dac.sp  return-to-zero pulse into the summing nodes
* =============================================================================

{common}
vck75  ck75_s 0      pulse(0 {{vdd}} {ck75_edge} 1n 1n {ck75_high} {clock})
rck75  ck75_s ck75   50
xbck75 ck75   0 0 vdd vdd ck75i sky130_fd_sc_hd__clkbuf_2
cwck75 ck75i  0      20f
vbit   bit_s  0      pwl({bit_pwl})
rbit   bit_s  bit    100
xinv   bit    0 0 vdd vdd bitb sky130_fd_sc_hd__inv_1
ven    en     0      {{vdd}}
vsump  sump   0      {{(vrefp+vrefn)/2}}
vsumn  sumn   0      {{(vrefp+vrefn)/2}}
xdac vdd 0 bit bitb ck75i en vrefp vrefn sump sumn dac

.control
set wr_singlescale
set wr_vecnames
save i(vsump) i(vsumn)
tran 0.1n {stop} 0 0.5n
let idac = (i(vsump) - i(vsumn)) / 2
wrdata dac.dat idac
.endc

.end
"""

NOISE_DECK = """DIVRESO model noise
* =============================================================================
* noise.sp  input-referred noise of the filter with the DAC in its gap
* =============================================================================

{common}
{code}
vsig   sig    0      dc 0 ac 1
esp    srcp   vcm_s  sig 0  0.5
esn    srcn   vcm_s  sig 0 -0.5
rinp   srcp   inp    1k noisy=0
rinn   srcn   inn    1k noisy=0
vhi    hi     0      {{vdd}}
ren    hi     en     1k noisy=0
rc75   0      ck75   1k noisy=0
rd     hi     d      1k noisy=0
rdb    0      db     1k noisy=0
xres vdd 0 inp inn sump sumn sump sumn outp outn vcm ib t0 t1 t2 en4 en2 rst resonator
xdac vdd 0 d db ck75 en vrefp vrefn sump sumn dac
ldcp   outp   sump   1meg
ldcn   outn   sumn   1meg
clp    outp   0      20f
cln    outn   0      20f

.control
op
noise v(outp, outn) vsig dec 50 20 {band} 1
setplot noise2
echo "noise_total $&inoise_total"
.endc

.end
"""


def code_part(code, vdd):
    return trim.code_sources(code, vdd)


def write(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    return deck


def run(deck):
    return trim.run_ngspice(deck)


# =============================================================================
# Block runs
# =============================================================================

NETWORK_DRIVE = """\
alter v{port}p acmag = 0.5
alter v{port}n acmag = 0.5
alter v{port}n acphase = 180
ac dec 40 4k 100k
let x = (v(xres.vxp) - v(xres.vxn)) / 2
let y = (v(xres.vyp) - v(xres.vyn)) / 2
let i_in = (i(vinn) - i(vinp)) / 2
let i_sum = (i(vsumn) - i(vsump)) / 2
wrdata network_{port}.dat x y i_in i_sum
alter v{port}p acmag = 0
alter v{port}n acmag = 0
"""
NETWORK_PORTS = ("in", "sum", "out")


def network_deck(common, code, vdd):
    drives = "".join(NETWORK_DRIVE.format(port=port) for port in NETWORK_PORTS)
    return NETWORK_DECK.format(common=common, code=code_part(code, vdd), drives=drives)


def network_run(folder, common, code, vdd):
    run(write(folder, "network.sp", network_deck(common, code, vdd)))
    runs = {}
    for port in NETWORK_PORTS:
        runs[port] = read_wrdata(folder / f"network_{port}.dat", ["frequency", "x", "y", "i_in", "i_sum"])
    return blockfit.fit_network(runs)


def amp_runs(folder, common, code, vdd, load):
    code_text = code_part(code, vdd)
    core = AMP_CORE.format(load=load)
    run(write(folder, "amp_ac.sp", AMP_AC_DECK.format(common=common, code=code_text, core=core)))
    ac = read_wrdata(folder / "amp_ac.dat", ["frequency", "vin", "vout", "iin"])
    amplifier = blockfit.fit_amplifier(ac["frequency"], ac["vout"] / ac["vin"])
    admittance = blockfit.fit_input(ac["frequency"], ac["iin"] / (ac["vin"] / 2))

    # the closed-loop gain of 100 takes the output across 1.5 times the swing
    sweep = 1.5 * SWING_V / 100
    run(write(folder, "amp_dc.sp", AMP_DC_DECK.format(common=common, code=code_text, core=core,
                                                      sweep=f"{sweep:.5g}", step=f"{sweep / 30:.5g}")))
    dc = read_wrdata(folder / "amp_dc.dat", ["vin", "vout"])
    transfer = blockfit.fit_cubic(dc["vin"], dc["vout"], swing=CUBIC_SWING_V)
    return amplifier, admittance, transfer


def comparator_run(folder, common, vdd):
    points = ["0 1m"]
    level = 1e-3
    for clock in range(1, COMPARATOR_DELAY_CLOCKS + 1):
        points.append(f"{clock * CLOCK_S - 60e-9:.6g} {level:.6g}")
        level = -level
        points.append(f"{clock * CLOCK_S - 59e-9:.6g} {level:.6g}")
    ramp_start = (COMPARATOR_DELAY_CLOCKS + 1) * CLOCK_S - 60e-9
    ramp_end = ramp_start + COMPARATOR_RAMP_CLOCKS * CLOCK_S
    points.append(f"{ramp_start:.6g} {-COMPARATOR_RAMP_V:.6g}")
    points.append(f"{ramp_end:.6g} {COMPARATOR_RAMP_V:.6g}")
    stop = ramp_end + CLOCK_S
    run(write(folder, "comparator.sp", COMPARATOR_DECK.format(
        common=common, first_edge=f"{CLOCK_S - 0.5e-9:.6g}", high=f"{CLOCK_S / 2 - 1e-9:.6g}",
        clock=f"{CLOCK_S:.6g}", pwl=" ".join(points), stop=f"{stop:.6g}", dac_load="5f")))
    data = read_wrdata(folder / "comparator.dat", ["time", "v(clki)", "v(bit)", "v(diff)"])
    return blockfit.comparator_timing(data["time"], data["v(clki)"], data["v(bit)"], data["v(diff)"], vdd,
                                      COMPARATOR_DELAY_CLOCKS, CLOCK_S)


def dac_run(folder, common, vdd):
    switch = DAC_FIRST_CLOCK + DAC_CLOCKS
    bit_pwl = f"0 {vdd:.6g} {switch * CLOCK_S + 2e-9:.6g} {vdd:.6g} {switch * CLOCK_S + 3e-9:.6g} 0"
    stop = (DAC_FIRST_CLOCK + 2 * DAC_CLOCKS) * CLOCK_S
    run(write(folder, "dac.sp", DAC_DECK.format(
        common=common, ck75_edge=f"{CLOCK_S / 8 - 0.5e-9:.6g}", ck75_high=f"{0.75 * CLOCK_S - 1e-9:.6g}",
        clock=f"{CLOCK_S:.6g}", bit_pwl=bit_pwl, stop=f"{stop:.6g}")))
    data = read_wrdata(folder / "dac.dat", ["time", "idac"])
    return blockfit.dac_pulse(data["time"], data["idac"], CLOCK_S, DAC_FIRST_CLOCK, DAC_CLOCKS)


def noise_run(folder, common, code, vdd):
    log = run(write(folder, "noise.sp", NOISE_DECK.format(common=common, code=code_part(code, vdd), band=f"{BAND_HZ:g}")))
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


def model_parameters(network, amplifier, admittance, transfer, comparator, pulse, noise, vrefp, vrefn):
    poles = amplifier.poles_hz
    zeros = amplifier.zeros_hz
    return {
        "fs_hz":              1 / CLOCK_S,
        "band_hz":            BAND_HZ,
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
        "cmiller_f":          admittance.c_miller,
        "miller_pole_hz":     admittance.miller_pole_hz,
        "rdac_ohm":           (vrefp - vrefn) / 2 / pulse.current_a,
        "amp_gain":           amplifier.gain,
        "amp_pole1_hz":       poles[0],
        "amp_pole2_hz":       poles[1] if len(poles) > 1 else 0,
        "amp_pole3_hz":       poles[2] if len(poles) > 2 else 0,
        "amp_pole4_hz":       0,
        "amp_zero_hz":        zeros[0] if zeros else 0,
        "amp_zero2_hz":       zeros[1] if len(zeros) > 1 else 0,
        "amp_cubic_per_v2":   transfer.cubic_per_v2,
        "cmp_delay_s":        comparator.delay_s,
        "cmp_offset_v":       comparator.offset_v,
        "dac_current_a":      pulse.current_a,
        "dac_on_s":           pulse.on_s,
        "dac_off_s":          pulse.off_s,
        "dac_tau_on_s":       pulse.tau_on_s,
        "dac_tau_off_s":      pulse.tau_off_s,
        "noise_vrms":         noise,
        "steps_per_clock":    64,
    }


def write_parameters(path, parameters, corner):
    lines = [f"# model parameters from the block runs at {corner}, written by benches/model.py"]
    lines += [f"{name:<20} = {value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


# =============================================================================
# Bench
# =============================================================================

def model_resonance(binary, parameter_file):
    try:
        return model_sim.impulse_resonance(model_sim.impulse_response(binary, parameter_file),
                                           1 / CLOCK_S), None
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
    common = COMMON.format(header=header, netlist=netlist)

    try:
        # trim search, then the core's own AC at its code for the comparison
        trim.compile_logic(folder)
        code = trim.read_search(run(trim.write_search_deck(folder, header, netlist, vdd)), vdd)
        run(trim.write_ac_deck(folder, header, netlist, vdd, code))

        network = network_run(folder, common, code, vdd)
        amplifier, admittance, transfer = amp_runs(folder, common, code, vdd, OUTPUT_LOAD)
        comparator = comparator_run(folder, common, vdd)
        pulse = dac_run(folder, common, vdd)
        noise = noise_run(folder, common, code, vdd)
    except MeasurementError as error:
        fail(str(error))
    blocks_s = time.time() - started

    parameters = model_parameters(network, amplifier, admittance, transfer, comparator, pulse, noise, vrefp, vrefn)
    parameter_file = folder / "model_parameters.txt"
    write_parameters(parameter_file, parameters, corner)

    model_started = time.time()
    try:
        binary = model_sim.build()
        figures = model_sim.peak_figures(binary, parameter_file, MODEL_SEED, 1 / CLOCK_S, BAND_HZ)
        figures += model_sim.range_figures(binary, parameter_file, MODEL_SEED + 2)
        figures += model_sim.bench_figures(binary, parameter_file, MODEL_SEED + 1, 1 / CLOCK_S, BAND_HZ)
    except MeasurementError as error:
        fail(f"model: {error}")
    figures = dict(figures)

    # The resonance of the model comes from its own impulse response, and the
    # AC run of the same netlist at the same code only judges it. A pair that
    # either fit cannot find leaves resonance_agreement unmeasured, which
    # fails that row, while the SNDR figures still stand.
    resonance, model_error = model_resonance(binary, parameter_file)
    measured, core_error = trim.resonance_of(folder / "ac_trimmed.dat")
    model_s = time.time() - model_started

    print(f"sndr_db = {figures['sndr_db']:.4f}")
    print(f"sndr_spread_db = {figures['sndr_spread_db']:.4f}")
    print(f"dr_db = {figures['dr_db']:.4f}")
    print(f"sndr_wc_db = {figures['sndr_wc_db']:.4f}")
    print(f"hd3_dbc = {figures['hd3_dbc']:.4f}")
    print(f"vout_pk = {figures['vout_pk']:.5g}")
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
    print(f"r4_over_r5 = {network.r4 / network.r5:.5f}")
    print(f"cmp_delay_ns = {comparator.delay_s * 1e9:.4g}")
    print(f"dac_current_ua = {pulse.current_a * 1e6:.5g}")
    print(f"noise_uv = {noise * 1e6:.4g}")
    print(f"blocks_s = {blocks_s:.1f}")
    print(f"model_s = {model_s:.1f}")


if __name__ == "__main__":
    main()
