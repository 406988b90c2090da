#!/usr/bin/env python3
# ==============================================================================
# flow.py : control logic through the stock OpenROAD flow
# ==============================================================================
"""Routed slack and route violations of the control logic.

Runs flow/run.sh into the bench's folder and reads the routed design's
reports. Prints setup_slack_ns and hold_slack_ns, the worst of the slow and
fast corners, route_violations from detailed routing, and cpu_s. Exits
non-zero with no figure when the flow fails or a report is missing or
unparsed.
"""
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("asap7") / "phasemult_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIME_SCALE_NS = {"ps": 1e-3, "ns": 1.0}

# Slack of a corner's worst path and of all corners together are the same
# number printed twice, so they agree within the rounding of the two reports.
AGREEMENT_PS = 0.01


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

def corner_slack(text):
    """Slack in ns of each (corner, check) from the corner slack report."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "time_unit":
        raise ValueError("corner slack report has no time_unit line")
    unit = lines[0][1]
    if unit not in TIME_SCALE_NS:
        raise ValueError(f"unknown time unit {unit!r}")

    slack = {}
    for fields in lines[1:]:
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise ValueError(f"unparsed line {' '.join(fields)!r}")
        corner, check, value = fields
        key = (corner, check)
        if key in slack:
            raise ValueError(f"{corner} {check} given twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{corner} {check} slack {value!r} is not a number") from None
        if number != number or abs(number) == float("inf"):
            raise ValueError(f"{corner} {check} slack is {value}")
        slack[key] = number * TIME_SCALE_NS[unit]

    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slack]
    if missing:
        raise ValueError(f"corner slack report lacks {', '.join(missing)}")
    return slack


def worst_slack(slack, check):
    """Worst slack in ns of one check over the flow's corners."""
    return min(slack[(corner, check)] for corner in CORNERS)


def finish_metrics(text):
    """Figures of the final report's metrics file."""
    metrics = json.loads(text)
    names = {
        "setup_ws": "finish__timing__setup__ws",
        "hold_ws": "finish__timing__hold__ws",
        "cells": "finish__design__instance__count__stdcell",
        "area_um2": "finish__design__instance__area__stdcell",
        "utilisation": "finish__design__instance__utilization",
        "core_area_um2": "finish__design__core__area",
    }
    figures = {}
    for short, name in names.items():
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"final metrics lack {name}")
        figures[short] = float(value)
    return figures


def check_agreement(slack, metrics, unit_ns=1e-3):
    """The corner report against the final report's worst slack over all corners."""
    for check in CHECKS:
        corners_ns = worst_slack(slack, check)
        final_ns = metrics[f"{check}_ws"] * unit_ns
        if abs(corners_ns - final_ns) > AGREEMENT_PS * 1e-3 + 1e-9:
            raise ValueError(f"{check} slack {corners_ns:.4f} ns of the corners differs "
                             f"from {final_ns:.4f} ns of the final report")


def drc_count(text):
    """Violations listed in the detailed router's DRC report."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    leftover = [line for line in text.splitlines()
                if line.strip() and not re.match(r"^\s*(violation type:|srcs:|bbox\s*=|"
                                                  r"congestion information:)", line)]
    if leftover:
        raise ValueError(f"unparsed DRC report line {leftover[0].strip()!r}")
    return count


def route_violations(route_metrics_text, drc_text):
    """Detailed-route violations, the metric and the DRC report in agreement."""
    metrics = json.loads(route_metrics_text)
    value = metrics.get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError("route metrics lack detailedroute__route__drc_errors")
    listed = drc_count(drc_text)
    if listed != value:
        raise ValueError(f"route metrics give {value} violations, the DRC report lists {listed}")
    return value


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def read_report(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run_flow(work):
    log = work / "flow.log"
    work.mkdir(parents=True, exist_ok=True)
    with log.open("w") as out:
        done = subprocess.run(["bash", str(SCRIPT), str(work / "orfs")], cwd=ROOT,
                              stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"flow exited with {done.returncode}, see {log}")


def figures(orfs):
    reports = orfs / "reports" / DESIGN
    logs = orfs / "logs" / DESIGN
    unit_text = read_report(reports / "6_corner_slack.rpt")
    slack = corner_slack(unit_text)
    unit_ns = TIME_SCALE_NS[unit_text.split()[1]]
    metrics = finish_metrics(read_report(logs / "6_report.json"))
    check_agreement(slack, metrics, unit_ns)
    violations = route_violations(read_report(logs / "5_2_route.json"),
                                  read_report(reports / "5_route_drc.rpt"))
    return slack, metrics, violations


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "flow")
    start = time.monotonic()
    try:
        run_flow(work)
        slack, metrics, violations = figures(work / "orfs")
    except (FlowError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start

    for corner in CORNERS:
        print(f"  {corner:<5} setup {slack[(corner, 'setup')]:8.3f} ns"
              f"   hold {slack[(corner, 'hold')]:8.3f} ns")
    print(f"  cells {metrics['cells']:.0f}, area {metrics['area_um2']:.1f} um2 in a core of "
          f"{metrics['core_area_um2']:.1f} um2, utilisation {100 * metrics['utilisation']:.1f}%")
    print(f"  wall {wall:.0f} s")
    print(f"setup_slack_ns = {worst_slack(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slack, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
