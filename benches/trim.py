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
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))

from divreso import MeasurementError  # noqa: E402
from divreso.polefit import fit_resonance  # noqa: E402
from divreso.wrdata import read_wrdata  # noqa: E402

# resonance of the nominal network at 4 MHz, which scales with the clock
NOMINAL_FCLK_HZ = 4e6
F0_NOMINAL_HZ = 38.73e3
RATES_HZ = (2e6, 4e6, 8e6)
RESET_CODE = 3
# release on a falling edge, half a clock from any sampling edge, as the
# search deck places it
RELEASE_CLOCKS = 4.5
STOP_CLOCKS = RELEASE_CLOCKS + 57
WITNESS_TOLERANCE = 1e-6
CLOCK_TOLERANCE = 1e-6

FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|"
                   r"simulation\(s\) aborted|Unable to open|no such vector|"
                   r"Message: .*(failed to|cannot open|mismatched)|has already run", re.M)
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)

# =============================================================================
# Decks
# =============================================================================
# The search and the AC run are two ngspice sessions. d_cosim starts its VVP
# again for every analysis after the first, and that restart can deadlock
# ngspice, so the AC session holds no logic at all. Both sessions place the
# same kit devices in the same order up to the witness resistor, so they draw
# the same mismatch, and the core comes last in the AC session. The witness
# value is compared between the two logs.


def fail(message):
    print(f"trim bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def fill_deck(name, folder, header, netlist, parameters):
    """Copy of a deck of benches/ in folder, ready to run there.

    The includes header.spice and cells.spice become the sign-off header and
    netlist, every other include an absolute path, and each parameter given
    replaces the value of its own .param line, which must appear exactly once.
    """
    source = BENCHES / name
    try:
        lines = source.read_text().splitlines()
    except OSError as error:
        fail(f"cannot read the deck {source}: {error}")
    given = {"header.spice": Path(header), "cells.spice": Path(netlist)}
    found = dict.fromkeys(parameters, 0)
    for index, line in enumerate(lines):
        if include := INCLUDE.match(line):
            target = given.get(include[1], (BENCHES / include[1]).resolve())
            lines[index] = f'.include "{target}"'
        elif (parameter := PARAMETER.match(line)) and parameter[1] in parameters:
            found[parameter[1]] += 1
            lines[index] = f".param {parameter[1]} = {parameters[parameter[1]]}"
    if missing := [name for name in ("header.spice", "cells.spice")
                   if not any(INCLUDE.match(line) and line.endswith(f'{given[name]}"') for line in lines)]:
        fail(f"{source.name} does not include {', '.join(missing)}")
    if wrong := [name for name, count in found.items() if count != 1]:
        fail(f"{source.name} holds no single .param line for {', '.join(wrong)}")
    deck = Path(folder) / name
    deck.write_text("\n".join(lines) + "\n")
    return deck


def rate():
    """Clock rate of the run, from SIGNOFF_FCLK, 4 MHz when it is not set."""
    text = os.environ.get("SIGNOFF_FCLK", f"{NOMINAL_FCLK_HZ:g}")
    try:
        fclk = float(text)
    except ValueError:
        fail(f"SIGNOFF_FCLK is {text!r}, not a number")
    if fclk not in RATES_HZ:
        fail(f"SIGNOFF_FCLK is {text}, not one of the modulator's clock rates")
    return fclk


def enables(fclk):
    """EN4, EN2 and EN8 of a rate as a 3-bit number, as the decks derive them."""
    return 4 * (fclk < 6e6) + 2 * (fclk < 3e6) + (fclk > 6e6)


def write_search_deck(folder, header, netlist, fclk):
    return fill_deck("trim_search.spice", folder, header, netlist, {"fclk": f"{fclk:.8g}"})


def write_ac_deck(folder, header, netlist, fclk, code):
    return fill_deck("trim_ac.spice", folder, header, netlist,
                     {"fclk": f"{fclk:.8g}", "trim_code": str(code), "reset_code": str(RESET_CODE)})


def compile_logic(folder):
    program = folder / "rctrim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "rctrim.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not program.exists():
        fail(f"iverilog could not compile rtl/rctrim.sv: {done.stderr.strip()}")


# =============================================================================
# Readers
# =============================================================================

def read_search(log, vdd, fclk):
    """Code that the search of one log ended on, after checking that it ran
    at the clock of fclk, with its enables, and raised READY in time."""
    clock = re.search(r"^search clock (\S+) enables (\S+)", log, re.M)
    try:
        clock_s, enabled = float(clock[1]), float(clock[2])
    except (TypeError, ValueError):
        fail("the clock and enables of the search are missing from the log")
    if abs(clock_s * fclk - 1) > CLOCK_TOLERANCE:
        fail(f"the search ran at a clock of {clock_s:.6g} s, not 1/{fclk:g} Hz")
    if enabled != enables(fclk):
        fail(f"the logic set the enables to {int(enabled):03b}, not {enables(fclk):03b} for {fclk:g} Hz")

    found = re.search(r"^search code (\S+) ready (\S+)", log, re.M)
    if not found:
        fail("the search result is missing from the log")
    try:
        code, ready = float(found[1]), float(found[2])
    except ValueError:
        fail(f"READY never rose or the code was not read ({found[0].strip()})")
    if not RELEASE_CLOCKS < ready * fclk < STOP_CLOCKS or code != int(code) or not 0 <= code <= 7:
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
    fclk = rate()

    compile_logic(folder)
    search_log = run_ngspice(write_search_deck(folder, header, netlist, fclk))
    code = read_search(search_log, vdd, fclk)

    ac_log = run_ngspice(write_ac_deck(folder, header, netlist, fclk, code))
    witness_search = read_witness(search_log, "search")
    witness_ac = read_witness(ac_log, "AC")
    if abs(witness_ac / witness_search - 1) > WITNESS_TOLERANCE:
        fail(f"the two sessions drew different mismatch: witness {witness_search:.9g} ohm "
             f"in the search, {witness_ac:.9g} ohm in the AC run")

    trimmed = read_resonance(folder / "ac_trimmed.dat")
    reset = read_resonance(folder / "ac_reset.dat")
    nominal_hz = F0_NOMINAL_HZ * fclk / NOMINAL_FCLK_HZ

    print(f"trim_code = {code}")
    print(f"tau_error_pct = {(nominal_hz / trimmed.f0_hz - 1) * 100:.4f}")
    print(f"tau_untrimmed_pct = {(nominal_hz / reset.f0_hz - 1) * 100:.4f}")
    print(f"f0_khz = {trimmed.f0_hz / 1e3:.4f}")
    print(f"q = {trimmed.q:.4g}")
    print(f"inv_q = {1 / trimmed.q:.5f}")


if __name__ == "__main__":
    main()
