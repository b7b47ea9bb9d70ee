#!/usr/bin/env python3
# =============================================================================
# trim.py  RC calibration search, then resonator AC
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from divreso import MeasurementError  # noqa: E402
from divreso.polefit import fit_resonance  # noqa: E402

F0_NOMINAL_HZ = 38.73e3
ATTEMPT_S = 240
RESET_CODE = 3
CLOCK_S = 250e-9
# release on a falling edge, half a clock from any sampling edge
RELEASE_S = 4.5 * CLOCK_S
STOP_S = RELEASE_S + 57 * CLOCK_S

# Lines of an ngspice log that void the run. The Icarus model runs for the
# first analysis only, so after the search its messages about a VVP that has
# already run are expected. The AC runs take their code from their own sources.
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|"
                   r"simulation\(s\) aborted|Unable to open|no such vector", re.M)
FATAL_IN_SEARCH = re.compile(r"Message: .*(failed to|cannot open|mismatched)|has already run", re.M)

DECK = """DIVRESO trim search and resonator AC
* =============================================================================
* trim.sp  calibration through the RTL, then AC of the core
* =============================================================================

.include "{header}"
.include "{netlist}"
.include "{root}/spice/replica.spice"
.include "{root}/spice/rctrim_cosim.spice"
.include "{root}/spice/resonator.spice"

.model rctrim_logic d_cosim simulation="ivlng" sim_args=["rctrim.vvp"]

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
vsup   vsup   0      {{vdd}}
rsup   vsup   vdd    0.5
csup   vdd    0      100n
vrp    vrp_s  0      {{vrefp}}
rrp    vrp_s  vrefp  100
vrn    vrn_s  0      {{vrefn}}
rrn    vrn_s  vrefn  100
vcm    vcm_s  0      {{(vrefp+vrefn)/2}}
rcm    vcm_s  vcm    1k
iib    vdd    ib     {{iref}}
rib    vdd    ib     50meg

* -----------------------------------------------------------------------------
* Clock and reset release
* -----------------------------------------------------------------------------
vclk   clk_s  0      pulse(0 {{vdd}} {clock_start} 1n 1n {clock_high} {clock})
rclk   clk_s  clk    50
vrstn  rstn_s 0      pwl(0 0 {release_start} 0 {release_end} {{vdd}})
rrstn  rstn_s rstn   50

* -----------------------------------------------------------------------------
* Calibration
* -----------------------------------------------------------------------------
xcal vdd 0 clk rstn dec trim2 trim1 trim0 charge clkc repen ready rctrim_cosim
xrep vdd 0 vrefp vrefn repen charge clkc trim0 trim1 trim2 dec replica
cready ready 0 20f

* -----------------------------------------------------------------------------
* Core, code from its own sources
* -----------------------------------------------------------------------------
rinp   vcm    inp    1k
rinn   vcm    inn    1k
vt0    t0_s   0      {level0}
rt0    t0_s   t0     1k
vt1    t1_s   0      {level1}
rt1    t1_s   t1     1k
vt2    t2_s   0      {level2}
rt2    t2_s   t2     1k
rrst   0      rst    1k
xres vdd 0 inp inn sump sumn sump sumn outp outn vcm ib t0 t1 t2 rst resonator
clp    outp   0      20f
cln    outn   0      20f

* The 1 MH inductors close the DC loop only, so a mismatch offset cannot rail
* the op-amp in the operating point. They are open over the band.
ldcp   outp   sump   1meg
ldcn   outn   sumn   1meg

* differential test current, as the DAC injects it
iacp   0      sump   dc 0 ac 0.5
iacn   sumn   0      dc 0 ac 0.5

.control
save v(ready) v(trim2) v(trim1) v(trim0) v(outp) v(outn)
* A 0.1 ns step keeps the first time point at 10 ps. From 20 ps, 3 of 60
* mismatch runs stopped at the start with a time step too small.
tran 0.1n {stop} 0 5n

meas tran tready when v(ready)={half} rise=1
meas tran bit2 find v(trim2) at={read}
meas tran bit1 find v(trim1) at={read}
meas tran bit0 find v(trim0) at={read}
let code = 4 * (bit2 gt {half}) + 2 * (bit1 gt {half}) + (bit0 gt {half})
let level2 = {vdd} * (bit2 gt {half})
let level1 = {vdd} * (bit1 gt {half})
let level0 = {vdd} * (bit0 gt {half})
echo "search code $&code ready $&tready"

* trimmed code
alter vt2 dc = $&level2
alter vt1 dc = $&level1
alter vt0 dc = $&level0
ac dec 60 2k 500k
wrdata ac_trimmed.txt v(outp)-v(outn)

* reset code
alter vt2 dc = {level2}
alter vt1 dc = {level1}
alter vt0 dc = {level0}
ac dec 60 2k 500k
wrdata ac_reset.txt v(outp)-v(outn)
.endc

.end
"""


def fail(message):
    print(f"trim bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def levels(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(3)]


def write_deck(folder, header, netlist, vdd):
    level0, level1, level2 = levels(RESET_CODE, vdd)
    text = DECK.format(
        header=header, netlist=netlist, root=ROOT,
        clock=f"{CLOCK_S:.6g}", clock_start=f"{CLOCK_S - 0.5e-9:.6g}", clock_high=f"{CLOCK_S / 2 - 1e-9:.6g}",
        release_start=f"{RELEASE_S - 0.5e-9:.6g}", release_end=f"{RELEASE_S + 0.5e-9:.6g}",
        stop=f"{STOP_S:.6g}", read=f"{STOP_S - 20e-9:.6g}", half=f"{vdd / 2:.6g}", vdd=f"{vdd:.6g}",
        level0=f"{level0:.6g}", level1=f"{level1:.6g}", level2=f"{level2:.6g}")
    deck = folder / "trim.sp"
    deck.write_text(text)
    return deck


def compile_logic(folder):
    program = folder / "rctrim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "rctrim.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not program.exists():
        fail(f"iverilog could not compile rtl/rctrim.sv: {done.stderr.strip()}")


def read_search(log, vdd):
    found = re.search(r"^search code (\S+) ready (\S+)", log, re.M)
    if not found:
        fail("the search result is missing from the log")
    try:
        code, ready = float(found[1]), float(found[2])
    except ValueError:
        fail(f"READY never rose or the code was not read ({found[0].strip()})")
    if not RELEASE_S < ready < STOP_S or code != int(code) or not 0 <= code <= 7:
        fail(f"search ended badly: code {found[1]}, READY at {found[2]} s")

    # every code bit must sit near a rail, or the code is not a code
    for bit in (2, 1, 0):
        level = re.search(rf"^bit{bit}\s+=\s+(\S+)", log, re.M)
        if not level:
            fail(f"bit {bit} of the code was not measured")
        fraction = float(level[1]) / vdd
        if 0.1 < fraction < 0.9:
            fail(f"bit {bit} of the code sits at {float(level[1]):.3g} V")
    return int(code)


def read_resonance(path):
    if not path.exists():
        fail(f"{path.name} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 3 or data.shape[0] < 20:
        fail(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns")
    try:
        return fit_resonance(data[:, 0], data[:, 1] + 1j * data[:, 2]).f0_hz
    except MeasurementError as error:
        fail(f"{path.name}: {error}")


def run_ngspice(deck, log_path):
    # About one session in 60 hangs in the operating point of the first AC
    # run, after d_cosim reports that its VVP has already run. The same deck
    # and seed then run through, so a hung session is killed and run once
    # more. A second hang fails the run.
    for attempt in (1, 2):
        with open(log_path, "w") as log_file:
            try:
                # line-buffered, so the messages keep their order in the log
                return subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent,
                                      stdout=log_file, stderr=subprocess.STDOUT, timeout=ATTEMPT_S)
            except subprocess.TimeoutExpired:
                print(f"trim: ngspice hung for {ATTEMPT_S} s (attempt {attempt})", file=sys.stderr)
    fail(f"ngspice hung twice, see {log_path}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        fail(f"run it through signoff, which sets {error}")

    compile_logic(folder)
    deck = write_deck(folder, header, netlist, vdd)

    log_path = folder / "trim.log"
    done = run_ngspice(deck, log_path)
    log = log_path.read_text(errors="replace")
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}, see {log_path}")
    search = log.split("\nsearch code ", 1)[0]
    if fatal := FATAL.search(log) or FATAL_IN_SEARCH.search(search):
        text = fatal.string
        line = text[text.rfind("\n", 0, fatal.start()) + 1:].split("\n", 1)[0].strip()
        fail(f"ngspice reported '{line}', see {log_path}")

    code = read_search(log, vdd)
    f0_trimmed = read_resonance(folder / "ac_trimmed.txt")
    f0_reset = read_resonance(folder / "ac_reset.txt")

    print(f"trim_code = {code}")
    print(f"tau_error_pct = {(F0_NOMINAL_HZ / f0_trimmed - 1) * 100:.4f}")
    print(f"tau_untrimmed_pct = {(F0_NOMINAL_HZ / f0_reset - 1) * 100:.4f}")
    print(f"f0_khz = {f0_trimmed / 1e3:.4f}")


if __name__ == "__main__":
    main()
