import json
import math
import re

ROUTE_METRIC = "detailedroute__route__drc_errors"

VIOLATION = re.compile(r"^violation type:", re.M)
MARKER_BOX = re.compile(r"^\s*bbox = \(.*\) - \(.*\) on Layer \S+\s*$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
DERATE = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$", re.M)


class ReportError(Exception):
    pass


# ROUTING

def route_violations(drc_report, route_metrics):
    """Markers in the router's DRC report (empty when clean), checked against its metric."""
    try:
        metrics = json.loads(route_metrics)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"route metrics have no {ROUTE_METRIC}")
    counted = metrics[ROUTE_METRIC]
    if isinstance(counted, bool) or not isinstance(counted, int) or counted < 0:
        raise ReportError(f"{ROUTE_METRIC} is not a count: {counted!r}")

    markers = len(VIOLATION.findall(drc_report))
    boxes = len(MARKER_BOX.findall(drc_report))
    if markers != boxes:
        raise ReportError(f"garbled DRC report: {markers} violations but {boxes} marker boxes")
    if drc_report.strip() and markers == 0:
        raise ReportError("garbled DRC report: text but no violation")
    if markers != counted:
        raise ReportError(f"DRC report lists {markers} violations, the route metric {counted}")
    return counted


# TIMING

def worst_slack(sta_report):
    """Worst of setup and hold slack, in ns, from report_worst_slack -max and -min."""
    found = {}
    for kind, text in WORST_SLACK.findall(sta_report):
        if kind in found:
            raise ReportError(f"worst slack {kind} is reported twice")
        try:
            value = float(text)
        except ValueError as error:
            raise ReportError(f"garbled worst slack {kind}: {text}") from error
        if not math.isfinite(value):
            raise ReportError(f"worst slack {kind} is {text}, so nothing is constrained")
        found[kind] = value
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise ReportError("no worst slack " + " or ".join(missing))
    return min(found.values())


def derates(sdc):
    """The early and late derates that an SDC sets on cells and nets alike."""
    found = {}
    for kind, text in DERATE.findall(sdc):
        try:
            found[kind] = float(text)
        except ValueError as error:
            raise ReportError(f"garbled {kind} derate: {text}") from error
    missing = [kind for kind in ("early", "late") if kind not in found]
    if missing:
        raise ReportError("the SDC sets no " + " or ".join(missing) + " derate")
    return found
