# =============================================================================
# runtimes.py  bench run times of the sign-off runs
# =============================================================================

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from divreso import MeasurementError

WHOLE_CIRCUIT_BENCH = "modulator"
WHOLE_CIRCUIT_DATA = "modulator.dat"
DECK_COMMAND = "run"
CLOCK_HZ = 4e6
SAMPLE_SUFFIX = re.compile(r"_sample_\d+$")


@dataclass
class Run:
    config: str
    bench: str
    corner: str
    folder: Path
    commands: dict

    @property
    def seconds(self):
        return sum(self.commands.values())


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing, the configuration did not finish") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise MeasurementError(f"{path}: holds no checks")
    for name, check in checks.items():
        if not isinstance(check, dict) or not isinstance(check.get("seconds"), (int, float)):
            raise MeasurementError(f"{path}: check {name} has no time")
    return report


def run_seconds(command):
    """Seconds from the command file, written as the run starts, to the last
    write of its log."""
    log = command.with_suffix("")
    try:
        start = command.stat().st_mtime
        end = log.stat().st_mtime
    except FileNotFoundError:
        raise MeasurementError(f"{log}: missing, the run has no end time") from None
    if end < start:
        raise MeasurementError(f"{log}: written before its command file")
    return end - start


def find_runs(config, folder):
    """Bench runs lie in spec/BENCH/CORNER, or CORNER_sample_N, below the
    configuration's folder or below one of its fault runs. A run's time adds
    up its commands (the deck or script, then any post script)."""
    runs = {}
    for command in sorted(folder.rglob("*.log.cmd")):
        parts = command.parent.relative_to(folder).parts
        if "spec" not in parts:
            continue
        at = parts.index("spec")
        if len(parts) != at + 3:
            raise MeasurementError(f"{command}: not in a spec/BENCH/CORNER folder")
        if command.parent not in runs:
            bench = "/".join(parts[:at] + (parts[at + 1],))
            corner = SAMPLE_SUFFIX.sub("", parts[at + 2])
            runs[command.parent] = Run(config, bench, corner, command.parent, {})
        runs[command.parent].commands[command.name.removesuffix(".log.cmd")] = run_seconds(command)
    return list(runs.values())


def simulated_clocks(run):
    """Clocks covered by the whole-circuit record, from its last time point."""
    path = run.folder / WHOLE_CIRCUIT_DATA
    try:
        with open(path, "rb") as data:
            data.seek(0, 2)
            data.seek(max(0, data.tell() - 4096))
            last = data.read().decode(errors="replace").strip().splitlines()[-1]
        end = [float(field) for field in last.split()][0]
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing") from None
    except (OSError, IndexError, ValueError) as error:
        raise MeasurementError(f"{path}: no last time point ({error})") from None
    if not end > 0:
        raise MeasurementError(f"{path}: ends at {end:g} s")
    return end * CLOCK_HZ


# -----------------------------------------------------------------------------
# Printing
# -----------------------------------------------------------------------------

def summary(root, configs):
    lines = ["Run times of the sign-off runs, each one ngspice thread",
             f"{'config':<12} {'bench':<12} {'corner':<20} {'runs':>5} {'seconds':>9} {'longest':>8}"]
    runs, checks = [], []
    for config in configs:
        folder = root / config
        report = read_report(folder)
        found = find_runs(config, folder)
        spec = report["checks"].get("spec", {})
        if not found and spec.get("status", "n/a") != "n/a":
            raise MeasurementError(f"{folder}: the spec check ran, but no run folder is left")
        runs += found
        checks += [(config, name, check["seconds"]) for name, check in report["checks"].items()]

    groups = {}
    for run in runs:
        groups.setdefault((run.config, run.bench, run.corner), []).append(run.seconds)
    for (config, bench, corner), seconds in groups.items():
        lines.append(f"{config:<12} {bench:<12} {corner:<20} {len(seconds):>5} "
                     f"{sum(seconds):>9.1f} {max(seconds):>8.1f}")

    lines.append("Whole circuit")
    for run in runs:
        if run.bench == WHOLE_CIRCUIT_BENCH:
            if DECK_COMMAND not in run.commands:
                raise MeasurementError(f"{run.folder}: no {DECK_COMMAND}.log.cmd of the deck")
            clocks = simulated_clocks(run)
            seconds = run.commands[DECK_COMMAND]
            lines.append(f"  {run.config} {run.corner}: {clocks:.0f} clocks in {seconds:.0f} s, "
                         f"{seconds / clocks:.3f} s a clock")

    lines.append("Checks (wall time)")
    for config, name, seconds in checks:
        lines.append(f"  {config} {name}: {seconds:.0f} s")

    total = sum(run.seconds for run in runs)
    lines.append(f"Total of the bench runs: {total / 60:.1f} core-minutes in {len(runs)} runs")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m divreso.runtimes",
        description="Print the run time of every bench run that signoff left.")
    parser.add_argument("root", type=Path, help="folder of the sign-off runs (build/signoff)")
    parser.add_argument("configs", nargs="+", help="configuration names, each with its folder in root")
    arguments = parser.parse_args(argv)
    try:
        print(summary(arguments.root, arguments.configs))
    except MeasurementError as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
