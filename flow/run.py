#!/usr/bin/env python3
"""Sequencer flow: the stock OpenROAD flow on rtl/kamfe_sequencer.sv, then its route and slack figures.

The flow builds under build/flow, emptied first, so a report from an earlier run is never read.
Each figure comes from the flow's own reports: violations from the detailed router's metrics,
slack at each corner from flow/corner_slack.tcl, which runs in the flow's final report session.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "kamfe_sequencer"
CORNERS = ("slow", "fast")
CORES = 2
SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (\S+)$")


class FlowError(Exception):
    pass


def number(text, what):
    """A finite figure; the timer's 1e30 for an unconstrained corner is refused."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what}: {text} (nothing timed)")
    return value


def route_violations(metrics):
    """Detailed-route violations and antenna-violating nets, from the router's metrics file."""
    try:
        data = json.loads(metrics.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = data.get(key)
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics: {key} missing or not a count")
        total += value
    return total


def corner_slack(report):
    """{(corner, check): ns} for each corner and both checks; a missing or extra line is an error."""
    try:
        text = report.read_text()
    except OSError as error:
        raise FlowError(f"corner slack report unreadable: {error}") from None
    slack = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"corner slack report: unparsed line '{line}'")
        key = (match[1], match[2])
        if key in slack:
            raise FlowError(f"corner slack report: {key[0]} {key[1]} twice")
        slack[key] = number(match[3], f"{key[0]} {key[1]} slack")
    wanted = {(corner, check) for corner in CORNERS for check in ("setup", "hold")}
    if set(slack) != wanted:
        raise FlowError(f"corner slack report: has {sorted(slack)}, needs {sorted(wanted)}")
    return slack


def stock_worst(metrics):
    """Worst setup and hold slack over both corners, from the flow's final metrics."""
    try:
        data = json.loads(metrics.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"final metrics unreadable: {error}") from None
    worst = {}
    for check in ("setup", "hold"):
        key = f"finish__timing__{check}__ws"
        if not isinstance(data.get(key), (int, float)):
            raise FlowError(f"final metrics: {key} missing or not a number")
        worst[check] = number(str(data[key]), key)
    return worst


def figures(work):
    """The flow's figures from a finished build tree; the corners must agree with the stock report."""
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    slack = corner_slack(reports / "6_corner_slack.rpt")
    worst = stock_worst(logs / "6_report.json")
    # Cross-check
    # The worse corner must give the flow's own worst slack, or a report was misread.
    for check in ("setup", "hold"):
        lowest = min(slack[(corner, check)] for corner in CORNERS)
        if abs(lowest - worst[check]) > 0.001:
            raise FlowError(f"{check} slack: corners give {lowest:.4f} ns, final metrics {worst[check]} ns")
    result = {"route_violations": route_violations(logs / "5_2_route.json")}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            result[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    return result


def run_flow():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the flow")
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    log = BUILD / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={BUILD}", f"NUM_CORES={CORES}", "finish"]
    with log.open("w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        sys.stderr.write("".join(log.read_text().splitlines(keepends=True)[-30:]))
        raise FlowError(f"flow failed with status {status}; its log is {log}")


def main():
    try:
        run_flow()
        result = figures(BUILD)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    # Record
    record = os.environ.get("SIGNOFF_DIR")
    if record:
        reports = BUILD / "reports" / PLATFORM / DESIGN / "base"
        for name in ("6_finish.rpt", "6_corner_slack.rpt", "5_route_drc.rpt"):
            shutil.copy(reports / name, Path(record) / name)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
