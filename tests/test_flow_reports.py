import os
import subprocess
import sys
from pathlib import Path

import pytest

from luzsensetrim.flow_reports import ReportError, derates, route_violations, worst_slack

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def case(name):
    return (CASES / name).read_text()


# ROUTING
# flow_route_drc.rpt is the router's report from a run stopped after its second iteration, with
# 17 markers (12 shorts, 5 spacings), beside that run's metrics. The clean metrics come from a
# full run.

def test_route_violations_of_a_short_run():
    assert route_violations(case("flow_route_drc.rpt"), case("flow_route_metrics.json")) == 17


def test_clean_route_has_an_empty_report():
    assert route_violations("", case("flow_route_metrics_clean.json")) == 0


def test_route_count_must_agree_with_the_metric():
    with pytest.raises(ReportError):
        route_violations(case("flow_route_drc.rpt"), case("flow_route_metrics_clean.json"))
    with pytest.raises(ReportError):
        route_violations("", case("flow_route_metrics.json"))


def test_truncated_drc_report_fails():
    lines = case("flow_route_drc.rpt").splitlines()
    with pytest.raises(ReportError):
        route_violations("\n".join(lines[:-1]), case("flow_route_metrics.json"))


def test_drc_report_without_markers_fails():
    with pytest.raises(ReportError):
        route_violations("Segmentation fault\n", case("flow_route_metrics_clean.json"))


@pytest.mark.parametrize("metrics", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "{\"detailedroute__route__wirelength\": 3655}",
    "{\"detailedroute__route__drc_errors\": \"0\"}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "[0]",
])
def test_missing_or_garbled_route_metric_fails(metrics):
    with pytest.raises(ReportError):
        route_violations("", metrics)


# TIMING
# The slow corner's report has setup 0.977 and hold 0.371 ns. The second case reports hold
# first and has the worse setup slack, -0.250 ns.

def test_worst_slack_is_hold_when_hold_is_worse():
    assert worst_slack(case("flow_sta_slow.rpt")) == pytest.approx(0.371, abs=1e-9)


def test_worst_slack_is_setup_when_setup_is_worse():
    assert worst_slack(case("flow_sta_setup_worse.rpt")) == pytest.approx(-0.250, abs=1e-9)


@pytest.mark.parametrize("report", [
    "",
    "worst slack max 0.977\n",
    "worst slack min 0.371\n",
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max 0.9.77\nworst slack min 0.371\n",
    "worst slack max 0.977\nworst slack min 0.371\nworst slack min 0.100\n",
])
def test_missing_or_garbled_slack_fails(report):
    with pytest.raises(ReportError):
        worst_slack(report)


# DERATES

def test_derates_of_the_final_sdc():
    assert derates(case("flow_final.sdc")) == {"early": 0.95, "late": 1.05}


def test_sdc_without_a_late_derate_fails():
    sdc = case("flow_final.sdc").replace("set_timing_derate -late", "# set_timing_derate -late")
    with pytest.raises(ReportError):
        derates(sdc)


# SCRIPT

def test_run_fails_without_the_flow():
    environment = dict(os.environ, FLOW_HOME=str(CASES))
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(ROOT / "flow/run.py")], capture_output=True,
                            text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "=" not in result.stdout
