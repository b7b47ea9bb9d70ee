#!/usr/bin/env python3
# =============================================================================
# flow.py  calibration logic through the stock OpenROAD flow
# =============================================================================

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from divreso import MeasurementError  # noqa: E402
from divreso.flow_figures import (combine, parse_corner_report, read_drc_count,  # noqa: E402
                                  read_drc_database)

FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
THREADS = 1
LOG_TAIL = 40
CORNERS = ("slow", "fast")
PERIOD_LINE = re.compile(r"^clock period_ns\s+(\S+)\s*$", re.M)
TOOLS = ("make", "yosys", "openroad", "klayout")


# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------

def check_tools():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} not found")


def environment():
    env = dict(os.environ)

    # KLayout and the GUI library that saves the flow's pictures write below
    # HOME and XDG_RUNTIME_DIR, which may be empty or shared.
    if not env.get("HOME"):
        env["HOME"] = str(WORK / "home")
    env["XDG_RUNTIME_DIR"] = str(WORK / "runtime")
    for folder in (env["HOME"], env["XDG_RUNTIME_DIR"]):
        Path(folder).mkdir(parents=True, exist_ok=True)
    os.chmod(env["XDG_RUNTIME_DIR"], 0o700)
    return env


def make_command(*targets):
    return ["make", "--no-print-directory", "-C", str(WORK),
            "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
            f"NUM_CORES={THREADS}", *targets]


def run(command, log, env, what):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=env, cwd=WORK)
    if result.returncode != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        sys.stderr.write("\n".join(lines[-LOG_TAIL:]) + "\n")
        raise MeasurementError(f"{what} failed with exit {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def flow_variables(env, names):
    text = run(make_command(*(f"print-{name}" for name in names)),
               WORK / "variables.log", env, "reading the flow's variables")
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+): (.*)$", line)
        if match and match[1] in names:
            values[match[1]] = match[2].strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise MeasurementError(f"the flow does not define {', '.join(missing)}")
    return values


def one_thread_deck(deck, copy):
    """The platform's DRC deck asks for several threads. A run-time copy
    asks for one."""
    text = Path(deck).read_text()
    requests = re.findall(r"^threads\(\d+\)$", text, re.M)
    if len(requests) != 1:
        raise MeasurementError(f"{deck}: {len(requests)} thread requests, expected one")
    copy.write_text(re.sub(r"^threads\(\d+\)$", "threads(1)", text, flags=re.M))
    return copy


def read_period(text, where):
    """Clock period that a corner report was timed at, in ns."""
    found = PERIOD_LINE.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{where}: {len(found)} clock period lines, expected one")
    try:
        period = float(found[0])
    except ValueError:
        raise MeasurementError(f"{where}: clock period '{found[0]}' is not a number") from None
    if not period > 0:
        raise MeasurementError(f"{where}: clock period {found[0]} is not positive")
    return period


# -----------------------------------------------------------------------------
# Flow and report
# -----------------------------------------------------------------------------

def main():
    check_tools()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    env = environment()
    start = time.monotonic()

    run(make_command("finish"), WORK / "flow.log", env, "the flow")
    flow_seconds = time.monotonic() - start

    variables = flow_variables(env, ["CORNERS", "RESULTS_DIR", "LOG_DIR", "SDC_FILE",
                                     "SLOW_LIB_FILES", "FAST_LIB_FILES",
                                     "KLAYOUT_DRC_FILE"])
    results = Path(variables["RESULTS_DIR"])

    # The filled GDS is checked again, because fill is added after routing.
    deck = one_thread_deck(variables["KLAYOUT_DRC_FILE"], WORK / "drc.lydrc")
    run(["klayout", "-b", "-rd", f"in_gds={results / '6_final.gds'}",
         "-rd", f"report_file={WORK / 'drc.lyrdb'}", "-r", str(deck)],
        WORK / "drc.log", env, "the layout DRC")

    corners = variables["CORNERS"].split()
    if sorted(corners) != sorted(CORNERS):
        raise MeasurementError(f"the flow's corners are {corners}, not {list(CORNERS)}")

    reports = []
    periods = []
    for corner in corners:
        libraries = variables.get(f"{corner.upper()}_LIB_FILES", "").split()
        if len(libraries) != 1:
            raise MeasurementError(f"corner {corner} has {len(libraries)} liberty files, not one")
        corner_env = dict(env, FLOW_RESULTS=str(results),
                          FLOW_SDC=variables["SDC_FILE"], FLOW_CORNER=corner,
                          FLOW_LIBERTY=libraries[0])
        log = WORK / f"report_{corner}.log"
        text = run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS),
                    "-exit", str(FLOW / "report.tcl")], log, corner_env,
                   f"the {corner} report")
        reports.append(parse_corner_report(text, corner, str(log)))
        periods.append(read_period(text, str(log)))

    # Violations: routing DRC after detailed routing, DRC markers in the
    # filled GDS, antenna violations, and at each corner the max slew and max
    # capacitance violations and a failed check_setup.
    routing = read_drc_count(Path(variables["LOG_DIR"]) / "5_2_route.json")
    markers = read_drc_database(WORK / "drc.lyrdb")
    violations, worst = combine(routing + markers, reports)

    print(f"flow: {flow_seconds:.0f} s for the flow, {time.monotonic() - start:.0f} s "
          f"in all, {THREADS} thread")
    print(f"flow: {routing} routing violations, {markers} DRC markers in the GDS")
    for report in reports:
        counts = ", ".join(f"{name} {value}" for name, value in report.counts.items())
        print(f"flow: {report.corner}, setup slack {report.setup_slack_ns:.4f} ns, "
              f"hold slack {report.hold_slack_ns:.4f} ns, {counts}")
    print(f"violations = {violations}")
    print(f"worst_slack_ns = {worst:.4f}")
    print(f"clock_period_ns = {max(periods):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
