# =============================================================================
# test_flow_figures.py  tests of the flow's violation and slack figures
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from divreso import MeasurementError
from divreso.flow_figures import (CornerReport, combine, parse_corner_report, read_drc_count,
                                  read_drc_database)
from flow.flow import one_thread_deck

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def report_text(corner="slow", setup="5.0495", hold="0.2976", slew=0, cap=0,
                check=0, antenna=0):
    return (f"figure corner {corner}\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n"
            f"figure max_slew_violations {slew}\n"
            f"figure max_cap_violations {cap}\n"
            f"figure setup_check_failed {check}\n"
            "[INFO ANT-0002] Found 0 net violations.\n"
            f"figure antenna_violations {antenna}\n")


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_routed_report():
    report = parse_corner_report((CASES / "flow_report_fast.log").read_text(), "fast")
    assert report.setup_slack_ns == pytest.approx(4.9884)
    assert report.hold_slack_ns == pytest.approx(0.1228)
    assert report.counts == {"max_slew_violations": 0, "max_cap_violations": 0,
                             "setup_check_failed": 0, "antenna_violations": 0}


def test_drc_count_is_the_last_iteration():
    # the case keeps the router's per-iteration counts (6, 6, 10, 0) beside a final 3
    assert read_drc_count(CASES / "flow_route_metrics.json") == 3


def test_drc_markers():
    assert read_drc_database(CASES / "flow_drc.lyrdb") == 2


def test_no_drc_marker(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text("<report-database><categories/><items>\n </items></report-database>")
    assert read_drc_database(path) == 0


def test_counts_are_kept_apart():
    report = parse_corner_report(report_text(slew=1, cap=2, check=1, antenna=4), "slow")
    assert report.counts == {"max_slew_violations": 1, "max_cap_violations": 2,
                             "setup_check_failed": 1, "antenna_violations": 4}


def test_negative_slack():
    report = parse_corner_report(report_text(setup="-1.5000", hold="-0.0200"), "slow")
    assert (report.setup_slack_ns, report.hold_slack_ns) == (-1.5, -0.02)


# -----------------------------------------------------------------------------
# Worst of corners
# -----------------------------------------------------------------------------

def corner(name, setup, hold, slew=0, cap=0, check=0, antenna=0):
    return CornerReport(name, setup, hold, {
        "max_slew_violations": slew, "max_cap_violations": cap,
        "setup_check_failed": check, "antenna_violations": antenna})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_of_two_corners(order):
    reports = [corner("slow", 5.0, 0.3), corner("fast", 4.9, 0.12)][::order]
    assert combine(0, reports) == (0, pytest.approx(0.12))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_setup_of_two_corners(order):
    reports = [corner("slow", -0.4, 0.3), corner("fast", 4.9, -0.1)][::order]
    assert combine(0, reports)[1] == pytest.approx(-0.4)


@pytest.mark.parametrize("order", [1, -1])
def test_violations_add_up(order):
    reports = [corner("slow", 1, 1, slew=1, cap=2, antenna=5),
               corner("fast", 1, 1, check=1, antenna=5)][::order]
    # 3 routing, 5 antenna once, 1 + 2 + 1 per corner
    assert combine(3, reports)[0] == 12


def test_no_corner_fails():
    with pytest.raises(MeasurementError, match="no corner"):
        combine(0, [])


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

def test_missing_metrics(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_drc_count(tmp_path / "5_2_route.json")


@pytest.mark.parametrize("text", ["{", "[]", '{"detailedroute__route__net": 93}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": 1.5}'])
def test_garbled_metrics(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_drc_count(path)


def test_missing_drc_database(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_drc_database(tmp_path / "drc.lyrdb")


@pytest.mark.parametrize("text", ["", "<report-database><items>",
                                  "<report-database><categories/></report-database>",
                                  "<other><items/></other>"])
def test_garbled_drc_database(tmp_path, text):
    path = tmp_path / "drc.lyrdb"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_drc_database(path)


def test_empty_report():
    with pytest.raises(MeasurementError, match="missing corner, setup_slack"):
        parse_corner_report("", "slow")


@pytest.mark.parametrize("line", ["worst slack max", "worst slack max 1.0 ns",
                                  "figure antenna_violations", "figure antenna_violations -1",
                                  "figure antenna_violations 0.5", "figure unknown 3"])
def test_garbled_line(line):
    text = report_text().replace("figure antenna_violations 0\n", "") + line + "\n"
    with pytest.raises(MeasurementError):
        parse_corner_report(text, "slow")


@pytest.mark.parametrize("value", ["INF", "-INF", "inf", "nan", "5.0x"])
def test_slack_not_a_number(value):
    with pytest.raises(MeasurementError):
        parse_corner_report(report_text(hold=value), "slow")


def test_missing_figure():
    text = report_text().replace("figure max_cap_violations 0\n", "")
    with pytest.raises(MeasurementError, match="missing max_cap_violations"):
        parse_corner_report(text, "slow")


def test_figure_twice():
    text = report_text() + "worst slack min -3.0\n"
    with pytest.raises(MeasurementError, match="twice"):
        parse_corner_report(text, "slow")


def test_wrong_corner():
    with pytest.raises(MeasurementError, match="not fast"):
        parse_corner_report(report_text(corner="slow"), "fast")


def test_flow_without_its_tools_prints_no_figure():
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py")],
                            capture_output=True, text=True, env=env, cwd=ROOT)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
    assert " = " not in result.stdout


# -----------------------------------------------------------------------------
# Layout DRC deck
# -----------------------------------------------------------------------------

def test_deck_on_one_thread(tmp_path):
    deck = tmp_path / "platform.lydrc"
    deck.write_text("deep\n# threads(8) in a comment stays\nthreads(4)\nm1.width(0.14)\n")
    copy = one_thread_deck(deck, tmp_path / "copy.lydrc").read_text()
    assert copy == "deep\n# threads(8) in a comment stays\nthreads(1)\nm1.width(0.14)\n"


@pytest.mark.parametrize("text", ["deep\n", "threads(4)\nthreads(2)\n"])
def test_deck_without_one_thread_request(tmp_path, text):
    deck = tmp_path / "platform.lydrc"
    deck.write_text(text)
    with pytest.raises(MeasurementError, match="thread requests"):
        one_thread_deck(deck, tmp_path / "copy.lydrc")
