# =============================================================================
# flow_figures.py  violations and slack of the routed calibration logic
# =============================================================================

import json
import math
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass

from divreso import MeasurementError

DRC_METRIC = "detailedroute__route__drc_errors"
FIGURE_LINE = re.compile(r"^figure\s+(\S+)\s+(\S+)\s*$")
SLACK_LINE = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$")
CORNER_COUNTS = ("max_slew_violations", "max_cap_violations", "setup_check_failed")
COUNTS = (*CORNER_COUNTS, "antenna_violations")


@dataclass
class CornerReport:
    corner: str
    setup_slack_ns: float
    hold_slack_ns: float
    counts: dict


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_drc_count(path):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing, detailed routing did not finish") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    count = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MeasurementError(f"{path}: no count under {DRC_METRIC}")
    return count


def read_drc_database(path):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: missing, the layout DRC did not finish") from None
    except (OSError, ElementTree.ParseError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    items = root.find("items") if root.tag == "report-database" else None
    if items is None:
        raise MeasurementError(f"{path}: not a report database with items")
    return len(items.findall("item"))


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: '{text}', no path is constrained")
    return value


def parse_count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise MeasurementError(f"{where}: '{text}' is not a count")
    return int(text)


def parse_corner_report(text, corner, where="report"):
    """Reads the lines that report.tcl prints for one corner. Every figure
    must appear exactly once, and a line that starts like a figure but does
    not parse is an error."""
    found = {}

    def keep(name, value):
        if name in found:
            raise MeasurementError(f"{where}: {name} printed twice")
        found[name] = value

    for number, line in enumerate(text.splitlines(), 1):
        at = f"{where}, line {number}"
        if line.startswith("figure"):
            match = FIGURE_LINE.match(line)
            if not match:
                raise MeasurementError(f"{at}: cannot parse '{line}'")
            name, value = match.groups()
            if name == "corner":
                keep(name, value)
            elif name in COUNTS:
                keep(name, parse_count(value, at))
            else:
                raise MeasurementError(f"{at}: unknown figure {name}")
        elif line.startswith("worst slack"):
            match = SLACK_LINE.match(line)
            if not match:
                raise MeasurementError(f"{at}: cannot parse '{line}'")
            kind, value = match.groups()
            name = "setup_slack" if kind == "max" else "hold_slack"
            keep(name, parse_number(value, at))

    missing = [name for name in ("corner", "setup_slack", "hold_slack", *COUNTS)
               if name not in found]
    if missing:
        raise MeasurementError(f"{where}: missing {', '.join(missing)}")
    if found["corner"] != corner:
        raise MeasurementError(f"{where}: reports corner {found['corner']}, not {corner}")
    return CornerReport(corner, found["setup_slack"], found["hold_slack"],
                        {name: found[name] for name in COUNTS})


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def combine(layout_count, reports):
    """The layout's DRC markers, plus its antenna violations and every
    corner's slew, capacitance and constraint-check counts, and the worst
    setup or hold slack of all corners. Each session checks the same layout
    for antennas, so that count is taken once."""
    if not reports:
        raise MeasurementError("no corner was reported")
    antenna = max(report.counts["antenna_violations"] for report in reports)
    electrical = sum(report.counts[name] for report in reports for name in CORNER_COUNTS)
    violations = layout_count + antenna + electrical
    worst = min(min(report.setup_slack_ns, report.hold_slack_ns) for report in reports)
    return violations, worst
