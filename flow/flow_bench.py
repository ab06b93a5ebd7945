#!/usr/bin/env python3
# ==============================================================================
# flow_bench.py -- slack and violation figures from the ORFS run
# ==============================================================================

import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE_PATH = Path("sky130hd") / "trim_search" / "base"

# Slack beyond this many ns means the timer found no constrained path.
UNCONSTRAINED_NS = 1.0e3

# The per-corner table and the stock metric are both rounded in the flow.
AGREEMENT_NS = 1.0e-3


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_metrics(text, source="metrics"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{source}: not a JSON object")
    return metrics


def metric_value(metrics, key, source="metrics"):
    if key not in metrics:
        raise ReportError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{source}: {key} is not a number ({value!r})")
    if not math.isfinite(value):
        raise ReportError(f"{source}: {key} is not finite")
    return float(value)


def metric_count(metrics, key, source="metrics"):
    value = metric_value(metrics, key, source)
    if value < 0 or value != int(value):
        raise ReportError(f"{source}: {key} is not a count ({value})")
    return int(value)


def parse_corner_slack(text, source="corner slack report"):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "check", "slack_ns"]:
        raise ReportError(f"{source}: header missing")

    table = {}
    for fields in lines[1:]:
        if len(fields) != 3:
            raise ReportError(f"{source}: bad line {' '.join(fields)!r}")
        corner, check, number = fields
        if check not in CHECKS:
            raise ReportError(f"{source}: unknown check {check!r}")
        if (corner, check) in table:
            raise ReportError(f"{source}: {corner} {check} given twice")
        try:
            slack = float(number)
        except ValueError:
            raise ReportError(f"{source}: {corner} {check} is not a number ({number!r})") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise ReportError(f"{source}: {corner} {check} has no constrained path ({number})")
        table[corner, check] = slack

    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in table:
                raise ReportError(f"{source}: no {check} slack at {corner}")
    return table


def worst_slack(table, check):
    return min(table[corner, check] for corner in CORNERS)


def count_route_drc(text):
    return sum(1 for line in text.splitlines() if re.match(r"\s*violation type:", line))


def count_klayout_drc(text, source="KLayout DRC database"):
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{source}: not XML ({error})") from None
    if database.tag != "report-database":
        raise ReportError(f"{source}: not a report database")
    items = database.find("items")
    if items is None:
        raise ReportError(f"{source}: no items list")
    return len(items.findall("item"))


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

def work_home():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir) / "flow"
    return ROOT / "build" / "flow"


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def read_metrics(path):
    return parse_metrics(read_text(path), str(path))


def run_flow(log_path):
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run_flow.sh")],
                                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = read_text(log_path).splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise ReportError(f"flow failed with exit code {result.returncode}, log in {log_path}")


def collect(work):
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH

    # Slack at each corner
    table = parse_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    setup = worst_slack(table, "setup")
    hold = worst_slack(table, "hold")

    # The stock metric is the worst over all corners, so it must agree.
    final = read_metrics(logs / "6_report.json")
    for check, slack in (("setup", setup), ("hold", hold)):
        stock = metric_value(final, f"finish__timing__{check}__ws", "6_report.json")
        if abs(stock - slack) > AGREEMENT_NS:
            raise ReportError(f"{check} slack {slack} ns over the corners, but the flow's metric is {stock} ns")

    # Routing and antenna violations
    route = read_metrics(logs / "5_2_route.json")
    route_drc = metric_count(route, "detailedroute__route__drc_errors", "5_2_route.json")
    listed = count_route_drc(read_text(reports / "5_route_drc.rpt"))
    if listed != route_drc:
        raise ReportError(f"detailed route lists {listed} violations against a metric of {route_drc}")
    antenna = metric_count(route, "detailedroute__antenna__violating__nets", "5_2_route.json")

    # Electrical rules after the final extraction
    electrical = sum(metric_count(final, f"finish__timing__drv__{rule}", "6_report.json")
                     for rule in ("max_slew", "max_cap", "max_fanout"))

    # KLayout DRC on the final GDS
    klayout = count_klayout_drc(read_text(reports / "6_drc.lyrdb"))

    return setup, hold, route_drc + antenna + electrical + klayout


def main():
    work = work_home()
    try:
        run_flow(work.parent / "flow.log")
        setup, hold, violations = collect(work)
    except ReportError as error:
        sys.stderr.write(f"flow_bench: {error}\n")
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
