# =============================================================================
# test_flow_period.py  clock period read from the flow's corner reports
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

from divreso import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

REPORT = """figure corner slow
worst slack max 3.8212
worst slack min 0.5981
figure antenna_violations 0
clock period_ns 125.000000
"""


@pytest.mark.parametrize("text, period", [(REPORT, 125.0),
                                          (REPORT.replace("125.000000", "250"), 250.0)])
def test_period_is_read(text, period):
    assert flow.read_period(text, "report") == period


@pytest.mark.parametrize("text", [
    REPORT.replace("clock period_ns 125.000000\n", ""),
    REPORT + "clock period_ns 125.000000\n",
    REPORT.replace("125.000000", "fast"),
    REPORT.replace("125.000000", "0"),
    REPORT.replace("125.000000", "-125"),
    "",
])
def test_period_faults_fail(text):
    with pytest.raises(MeasurementError):
        flow.read_period(text, "report")
