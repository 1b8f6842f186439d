# ==============================================================================
# flow.py   Stock flow of cal_sar, with routing and slack figures
# ==============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"

sys.path.insert(0, str(ROOT / "benches"))

import deck

CONFIG = FLOW / "config.mk"
THREADS = 2

# make lvs is left out because it fails on the flow as installed.
TARGETS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]

ROUTE_METRICS = [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
]


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Flow runs
# ------------------------------------------------------------------------------

def flow_environment():
    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")

    # Yosys's abc can hang with no terminal and a long TMPDIR.
    environment["TMPDIR"] = "/tmp"
    return environment


def make_command(environment, run, target):
    makefile = Path(environment["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow Makefile at {makefile}")
    return ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={run}", f"NUM_CORES={THREADS}", target]


def make(environment, run, target):
    log = run / f"make_{target}.log"
    print(f"make {target}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(make_command(environment, run, target), cwd=run,
                                env=environment, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make {target} exited with {result.returncode} (log {log})")


def flow_variable(environment, run, name):
    result = subprocess.run(make_command(environment, run, f"print-{name}"), cwd=run,
                            env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow could not give {name}: {result.stderr.strip()}")
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: ") and line[len(name) + 2:].strip():
            return line[len(name) + 2:].strip()
    raise FlowError(f"the flow gives no value for {name}")


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def route_violations(logs, reports):
    metrics_path = logs / "5_2_route.json"
    try:
        metrics = json.loads(metrics_path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {metrics_path}: {error}")

    counts = {}
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{metrics_path} has no count {key}")
        counts[key] = value

    # The router's own report must list as many violations as its metric.
    drc_path = reports / "5_route_drc.rpt"
    try:
        listed = drc_path.read_text().count("violation type:")
    except OSError as error:
        raise FlowError(f"cannot read {drc_path}: {error}")
    if listed != counts["detailedroute__route__drc_errors"]:
        raise FlowError(f"{drc_path} lists {listed} violations against "
                        f"{counts['detailedroute__route__drc_errors']} in {metrics_path}")

    return sum(counts.values())


# ------------------------------------------------------------------------------
# Slack at one corner
# ------------------------------------------------------------------------------

def corner_slack(environment, run, results, corner, liberty):
    report = run / f"slack_{corner}.rpt"
    log = run / f"slack_{corner}.log"
    session = dict(environment,
                   SLACK_REPORT=str(report),
                   SLACK_ODB=str(results / "6_final.odb"),
                   SLACK_SPEF=str(results / "6_final.spef"),
                   SLACK_LIBERTY=liberty,
                   SLACK_SDC=str(FLOW / "cal_sar.sdc"))
    command = ["openroad", "-exit", "-no_init", "-threads", str(THREADS),
               str(FLOW / "slack.tcl")]
    print(f"slack at {corner}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=run, env=session, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"openroad at {corner} exited with {result.returncode} (log {log})")
    if "[ERROR" in log.read_text():
        raise FlowError(f"openroad at {corner} reported an error (log {log})")

    try:
        text = report.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {report}: {error}")
    slack = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{report} has {len(found)} worst {side} slack lines")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{report} gives worst {side} slack as {found[0]}")

        # An unconstrained design reports an infinite or 1e30 slack.
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise FlowError(f"{report} has no constrained {side} path")
        slack[side] = value
    return slack


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run = work / "cal_sar"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    environment = flow_environment()

    for target in TARGETS:
        make(environment, run, target)

    logs = Path(flow_variable(environment, run, "LOG_DIR"))
    reports = Path(flow_variable(environment, run, "REPORTS_DIR"))
    results = Path(flow_variable(environment, run, "RESULTS_DIR"))
    figures = {"route_violations": route_violations(logs, reports)}

    for corner in CORNERS:
        liberty = flow_variable(environment, run, f"{corner.upper()}_LIB_FILES")
        slack = corner_slack(environment, run, results, corner, liberty)
        figures[f"setup_slack_{corner}_ns"] = slack["max"]
        figures[f"hold_slack_{corner}_ns"] = slack["min"]

    print(f"route_violations = {figures.pop('route_violations')}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    deck.report_cpu()


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
