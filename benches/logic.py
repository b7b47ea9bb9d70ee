#!/usr/bin/env python3
# =============================================================================
# logic.py  calibration logic bench in Icarus
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "rctrim.sv", ROOT / "model" / "replica_model.sv", ROOT / "tests" / "rtl" / "tb_rctrim.sv"]
FIGURES = ("failures", "unknown_outputs", "rate_codes", "rate_changes")
LISTED = 20

FIGURE = re.compile(r"^(\w+) = (.*)$")
REPORTS = {"failures": "FAIL ", "unknown_outputs": "UNKNOWN "}
OTHER = re.compile(r"^(search rate [01]{2} factor \d+\.\d+ code \S+ reference \d clocks \d+"
                   r"|reserved code held \d+ clocks"
                   r"|rate change [01]{2} to [01]{2} at clock \d+ ready \S+ low after -?\d+ clocks"
                   r"|resets \d+ in a search \d+ after ready \d+ before the search \d+ held \d+ searches done \d+"
                   r"|rate moves with reset low \d+ with reset high \d+"
                   r"|\S+:\d+: \$finish called at \d+ \(1ps\))$")


def fail(message):
    print(f"logic bench failed: {message}", file=sys.stderr)
    sys.exit(1)


# =============================================================================
# Simulation
# =============================================================================

def compile_bench(folder, sources=SOURCES):
    program = folder / "logic.vvp"
    program.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not program.exists():
        fail(f"iverilog could not compile the bench: {done.stderr.strip()}")
    return program


def run_bench(program, *plusargs):
    log_path = program.with_suffix(".log")
    done = subprocess.run(["vvp", "-n", program.name, *plusargs], cwd=program.parent,
                          capture_output=True, text=True)
    log_path.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"vvp exited with {done.returncode}, see {log_path}")
    if done.stderr.strip():
        fail(f"vvp wrote to stderr, see {log_path}")
    return done.stdout


# =============================================================================
# Reader
# =============================================================================

def read_figures(log):
    figures = {}
    reports = {name: [] for name in REPORTS}
    for line in log.splitlines():
        if not line.strip() or OTHER.match(line):
            continue
        if report := next((name for name, prefix in REPORTS.items() if line.startswith(prefix)), None):
            if "=" in line:
                fail(f"a report line holds '=' and would read as a figure: {line}")
            reports[report].append(line)
            continue
        found = FIGURE.match(line)
        if not found or found[1] not in FIGURES:
            fail(f"unexpected line in the log: {line}")
        name, value = found.groups()
        if name in figures:
            fail(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            fail(f"{name} is not a count: {value}")
        figures[name] = int(value)

    for name in FIGURES:
        if name not in figures:
            fail(f"{name} is missing from the log")
    for name in REPORTS:
        if figures[name] != len(reports[name]):
            fail(f"{name} = {figures[name]}, but the log lists {len(reports[name])}")
    return figures, reports


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    program = compile_bench(folder)
    figures, reports = read_figures(run_bench(program))

    listed = reports["failures"] + reports["unknown_outputs"]
    for line in listed[:LISTED]:
        print(line)
    if len(listed) > LISTED:
        print(f"{len(listed) - LISTED} more reports in {program.with_suffix('.log')}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
