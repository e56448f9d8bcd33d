#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from luzsensetrim.flow_reports import ReportError, derates, route_violations, worst_slack  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
STA_SCRIPT = ROOT / "flow/sta.tcl"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
CORES = 2


class FlowError(Exception):
    pass


def flow_environment(work):
    environment = dict(os.environ)
    home = environment.get("HOME", "")
    if not home or not os.access(home, os.W_OK):
        environment["HOME"] = tempfile.mkdtemp(prefix="home_", dir=work)
    runtime = work / "runtime"
    runtime.mkdir(mode=0o700, exist_ok=True)
    environment["XDG_RUNTIME_DIR"] = str(runtime)
    return environment


def make_arguments(flow_home, work):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}"]


def run_logged(command, log, environment):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed ({status}), see {log}:\n" + "\n".join(tail))


def flow_variable(flow_home, work, environment, name):
    result = subprocess.run(make_arguments(flow_home, work) + ["-s", f"print-{name}"],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    prefix = f"{name}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1 or not lines[0][len(prefix):].strip():
        raise FlowError(f"the flow does not give {name}:\n{result.stdout}{result.stderr}")
    return lines[0][len(prefix):].split()


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow's Makefile")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build/flow"

    # Earlier results are removed, so every figure comes from this run.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = flow_environment(work)

    # FLOW
    run_logged(make_arguments(flow_home, work), work / "flow.log", environment)
    results = Path(flow_variable(flow_home, work, environment, "RESULTS_DIR")[0])
    reports = Path(flow_variable(flow_home, work, environment, "REPORTS_DIR")[0])
    logs = Path(flow_variable(flow_home, work, environment, "LOG_DIR")[0])

    # ROUTING
    violations = route_violations(read_report(reports / "5_route_drc.rpt"),
                                  read_report(logs / "5_2_route.json"))
    print(f"route_violations = {violations}", flush=True)

    # TIMING
    # The final report gives one slack over both corners, so each corner is timed on its own.
    found = derates(read_report(results / "6_final.sdc"))
    if found != DERATES:
        raise FlowError(f"the final SDC derates by {found}, not {DERATES}")
    openroad = flow_variable(flow_home, work, environment, "OPENROAD_EXE")[0]
    for corner in CORNERS:
        libraries = flow_variable(flow_home, work, environment, f"{corner.upper()}_LIB_FILES")
        report = work / f"sta_{corner}.rpt"
        environment_sta = dict(environment, RESULTS_DIR=str(results), STA_REPORT=str(report),
                               STA_LIB_FILES=" ".join(libraries))
        command = [openroad, "-exit", "-no_init", "-threads", "1", str(STA_SCRIPT)]
        run_logged(command, work / f"sta_{corner}.log", environment_sta)
        slack = worst_slack(read_report(report))
        print(f"slack_{corner}_ns = {slack:.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
