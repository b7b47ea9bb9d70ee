#!/usr/bin/env python3
# =============================================================================
# trim.py  RC calibration search, then resonator AC
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from divreso import MeasurementError  # noqa: E402
from divreso.polefit import fit_resonance  # noqa: E402
from divreso.wrdata import read_wrdata  # noqa: E402

F0_NOMINAL_HZ = 38.73e3
RESET_CODE = 3
CLOCK_S = 250e-9
# release on a falling edge, half a clock from any sampling edge
RELEASE_S = 4.5 * CLOCK_S
STOP_S = RELEASE_S + 57 * CLOCK_S
WITNESS_TOLERANCE = 1e-6

FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|"
                   r"simulation\(s\) aborted|Unable to open|no such vector|"
                   r"Message: .*(failed to|cannot open|mismatched)|has already run", re.M)

# =============================================================================
# Decks
# =============================================================================
# The search and the AC run are two ngspice sessions. d_cosim starts its VVP
# again for every analysis after the first, and that restart can deadlock
# ngspice, so the AC session holds no logic at all. Both sessions place the
# same kit devices in the same order up to the witness resistor, so they draw
# the same mismatch, and the core comes last in the AC session. The witness
# value is compared between the two logs.

SUPPLIES = """\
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
ven4   en4_s  0      {{vdd}}
ren4   en4_s  en4    1k
ren2   0      en2    1k
"""

CODE_SOURCES = """\
vt0    t0_s   0      {level0}
rt0    t0_s   t0     1k
vt1    t1_s   0      {level1}
rt1    t1_s   t1     1k
vt2    t2_s   0      {level2}
rt2    t2_s   t2     1k
rrst   0      rst    1k
"""

COMMON = """\
.include "{header}"
.include "{netlist}"
.include "{root}/spice/replica.spice"
.include "{root}/spice/rctrim_cosim.spice"

""" + SUPPLIES

SEARCH_DECK = """DIVRESO trim search
* =============================================================================
* search.sp  calibration through the RTL
* =============================================================================

{common}
.model rctrim_logic d_cosim simulation="ivlng" sim_args=["rctrim.vvp"]

* -----------------------------------------------------------------------------
* Clock and reset release
* -----------------------------------------------------------------------------
* The top level buffers CLK once for the quantizer and the logic.
vclk   clk_s  0      pulse(0 {{vdd}} {clock_start} 1n 1n {clock_high} {clock})
rclk   clk_s  clk    50
xbclk  clk    0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_2
cwclk  clki   0      20f
vrstn  rstn_s 0      pwl(0 0 {release_start} 0 {release_end} {{vdd}})
rrstn  rstn_s rstn   50

* -----------------------------------------------------------------------------
* Calibration
* -----------------------------------------------------------------------------
xcal vdd 0 clki rstn dec trim2 trim1 trim0 charge clkc repen ready rctrim_cosim
xrep vdd 0 vrefp vrefn repen charge clkc trim0 trim1 trim2 dec replica
cready ready 0 20f
xwitness vdd vdd 0 sky130_fd_pr__res_high_po w=0.69 l=199.5

.control
save v(ready) v(trim2) v(trim1) v(trim0)
* A 0.1 ns step keeps the first time point at 10 ps. From 20 ps, 3 of 60
* mismatch runs stopped at the start with a time step too small.
tran 0.1n {stop} 0 5n

meas tran tready when v(ready)={half} rise=1
meas tran bit2 find v(trim2) at={read}
meas tran bit1 find v(trim1) at={read}
meas tran bit0 find v(trim0) at={read}
let code = 4 * (bit2 gt {half}) + 2 * (bit1 gt {half}) + (bit0 gt {half})
echo "search code $&code ready $&tready"
let witness = @r.xwitness.rbody[resistance]
echo "witness $&witness"
.endc

.end
"""

AC_DECK = """DIVRESO trim resonator AC
* =============================================================================
* ac.sp  resonator core AC at the searched code and at the reset code
* =============================================================================

{common}
* -----------------------------------------------------------------------------
* Calibration devices at rest
* -----------------------------------------------------------------------------
* The same kit devices as the search session, in its order, with the clock
* and every logic output held low.
rclk   0      clk    50
xbclk  clk    0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_2
cwclk  clki   0      20f
xdrv vdd 0 clki 0 0 0 0 0 0 0 trim2 trim1 trim0 charge clkc repen ready
+ rctrim_drivers
xrep vdd 0 vrefp vrefn repen charge clkc trim0 trim1 trim2 dec replica
cready ready 0 20f
xwitness vdd vdd 0 sky130_fd_pr__res_high_po w=0.69 l=199.5

* -----------------------------------------------------------------------------
* Core, code from its own sources
* -----------------------------------------------------------------------------
rinp   vcm    inp    1k
rinn   vcm    inn    1k
{code}xres vdd 0 inp inn sump sumn sump sumn outp outn vcm ib t0 t1 t2 en4 en2 rst resonator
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
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* searched code
ac dec 60 2k 500k
let vout = v(outp) - v(outn)
wrdata ac_trimmed.dat vout

* reset code
alter vt2 dc = {reset2}
alter vt1 dc = {reset1}
alter vt0 dc = {reset0}
ac dec 60 2k 500k
let vout = v(outp) - v(outn)
wrdata ac_reset.dat vout

let witness = @r.xwitness.rbody[resistance]
echo "witness $&witness"
.endc

.end
"""


def fail(message):
    print(f"trim bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def levels(code, vdd):
    return [f"{vdd * ((code >> bit) & 1):.6g}" for bit in range(3)]


def common_part(header, netlist):
    return COMMON.format(header=header, netlist=netlist, root=ROOT)


def write_search_deck(folder, header, netlist, vdd):
    text = SEARCH_DECK.format(
        common=common_part(header, netlist),
        clock=f"{CLOCK_S:.6g}", clock_start=f"{CLOCK_S - 0.5e-9:.6g}", clock_high=f"{CLOCK_S / 2 - 1e-9:.6g}",
        release_start=f"{RELEASE_S - 0.5e-9:.6g}", release_end=f"{RELEASE_S + 0.5e-9:.6g}",
        stop=f"{STOP_S:.6g}", read=f"{STOP_S - 20e-9:.6g}", half=f"{vdd / 2:.6g}")
    deck = folder / "search.sp"
    deck.write_text(text)
    return deck


def code_sources(code, vdd):
    level0, level1, level2 = levels(code, vdd)
    return CODE_SOURCES.format(level0=level0, level1=level1, level2=level2)


def write_ac_deck(folder, header, netlist, vdd, code):
    reset0, reset1, reset2 = levels(RESET_CODE, vdd)
    text = AC_DECK.format(
        common=common_part(header, netlist), code=code_sources(code, vdd),
        reset0=reset0, reset1=reset1, reset2=reset2)
    deck = folder / "ac.sp"
    deck.write_text(text)
    return deck


def compile_logic(folder):
    program = folder / "rctrim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "rctrim.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not program.exists():
        fail(f"iverilog could not compile rtl/rctrim.sv: {done.stderr.strip()}")


# =============================================================================
# Readers
# =============================================================================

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


def read_witness(log, session):
    found = re.search(r"^witness (\S+)", log, re.M)
    try:
        value = float(found[1])
    except (TypeError, ValueError):
        fail(f"the witness resistor is missing from the {session} log")
    if not value > 0:
        fail(f"the witness resistor reads {found[1]} ohm in the {session} log")
    return value


def resonance_of(path):
    """Pole pair of an AC file, or None and the reason it has none."""
    try:
        data = read_wrdata(path, ["frequency", "vout"])
        if data["vout"].dtype.kind != "c" or data["vout"].size < 20:
            raise MeasurementError("vout is not a complex sweep of 20 points or more")
        return fit_resonance(data["frequency"], data["vout"]), None
    except MeasurementError as error:
        return None, f"{path.name}: {error}"


def read_resonance(path):
    resonance, error = resonance_of(path)
    if error:
        fail(error)
    return resonance


# =============================================================================
# Sessions
# =============================================================================

def run_ngspice(deck):
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log_file:
        # line-buffered, so the messages keep their order in the log
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent,
                              stdout=log_file, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}, see {log_path}")
    if fatal := FATAL.search(log):
        line = log[log.rfind("\n", 0, fatal.start()) + 1:].split("\n", 1)[0].strip()
        fail(f"ngspice reported '{line}', see {log_path}")
    return log


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        fail(f"run it through signoff, which sets {error}")

    compile_logic(folder)
    search_log = run_ngspice(write_search_deck(folder, header, netlist, vdd))
    code = read_search(search_log, vdd)

    ac_log = run_ngspice(write_ac_deck(folder, header, netlist, vdd, code))
    witness_search = read_witness(search_log, "search")
    witness_ac = read_witness(ac_log, "AC")
    if abs(witness_ac / witness_search - 1) > WITNESS_TOLERANCE:
        fail(f"the two sessions drew different mismatch: witness {witness_search:.9g} ohm "
             f"in the search, {witness_ac:.9g} ohm in the AC run")

    trimmed = read_resonance(folder / "ac_trimmed.dat")
    reset = read_resonance(folder / "ac_reset.dat")

    print(f"trim_code = {code}")
    print(f"tau_error_pct = {(F0_NOMINAL_HZ / trimmed.f0_hz - 1) * 100:.4f}")
    print(f"tau_untrimmed_pct = {(F0_NOMINAL_HZ / reset.f0_hz - 1) * 100:.4f}")
    print(f"f0_khz = {trimmed.f0_hz / 1e3:.4f}")
    print(f"q = {trimmed.q:.4g}")
    print(f"inv_q = {1 / trimmed.q:.5f}")


if __name__ == "__main__":
    main()
