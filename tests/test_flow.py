import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_timing_report_from_the_flow():
    slack = flow.read_timing((CASES / "flow_timing.rpt").read_text())
    assert slack["setup", "slow"] == pytest.approx(49.0167)
    assert slack["hold", "fast"] == pytest.approx(0.2861)
    assert len(slack) == 4


def test_negative_slack_stays_negative():
    text = "setup slow -0.0420\nhold slow 0.1000\nsetup fast 1.2000\nhold fast -1.5000\n"
    slack = flow.read_timing(text)
    assert slack["setup", "slow"] == pytest.approx(-0.042)
    assert slack["hold", "fast"] == pytest.approx(-1.5)


@pytest.mark.parametrize("text", [
    "",
    "setup slow 1.0\nhold slow 1.0\nsetup fast 1.0\n",
    "setup slow 1.0\nhold slow 1.0\nsetup fast 1.0\nhold fast INF\n",
    "setup slow 1.0\nhold slow 1.0\nsetup fast 1.0\nhold fast 1e+30\n",
    "setup slow 1.0\nhold slow 1.0\nsetup fast 1.0\nhold fast nan\n",
    "setup slow 1.0\nhold slow 1.0\nsetup typical 1.0\nhold fast 1.0\n",
    "setup slow 1.0 ns\nhold slow 1.0\nsetup fast 1.0\nhold fast 1.0\n",
    "worst slack max 1.0\n",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.read_timing(text)


def test_route_metrics_from_the_flow():
    assert flow.read_route((CASES / "flow_route.json").read_text()) == 0


def test_route_violations_counted():
    assert flow.read_route('{"detailedroute__route__drc_errors": 7}') == 7


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "{\"detailedroute__route__drc_errors__iter:0\": 3}",
    "{\"detailedroute__route__drc_errors\": \"N/A\"}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": 2.5}",
    "[0]",
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.ReportError):
        flow.read_route(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "timing.rpt", flow.read_timing)
