"""Flow bench: the logic through the stock OpenROAD flow for asap7, and the routed block's figures."""

import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
STAGES = ("asap7", "hueds", "base")     # platform, DESIGN_NICKNAME and FLOW_VARIANT of flow/config.mk
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowBenchError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowBenchError(f"{path} is missing")
    return path.read_text()


# SLACK

def corner_slacks(text):
    """{(corner, 'max' or 'min'): worst slack in ns} from the flow's 6_hueds.rpt."""
    slacks = {}
    for corner, delay, value, unit in re.findall(rf"^worst slack (\w+) (max|min) ({NUMBER}) (\w+)$", text, re.M):
        if unit != "ps":
            raise FlowBenchError(f"slack of {corner} {delay} is in {unit}, not ps")
        slacks[(corner, delay)] = float(value) / 1000.0
    missing = [(corner, delay) for corner in CORNERS for delay in ("max", "min") if (corner, delay) not in slacks]
    if missing:
        raise FlowBenchError(f"no worst slack for {missing} in the final report")
    return slacks


def worst_slack(slacks, delay):
    return min(slacks[(corner, delay)] for corner in CORNERS)


def setup_warnings(text):
    """The lines that check_setup wrote into the final report: untimed endpoints, missing delays, loops."""
    match = re.search(r"^== check_setup\n(.*?)^== end\n", text, re.M | re.S)
    if not match:
        raise FlowBenchError("no check_setup section in the final report")
    return [line for line in match.group(1).splitlines() if line.strip()]


# ROUTE

def route_violations(metrics_text):
    """Violations left by detailed routing, from the route stage's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowBenchError(f"route metrics do not parse: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise FlowBenchError(f"route metrics hold no violation count (got {count!r})")
    return count


# AREA, CELLS AND POWER

def cell_usage(text):
    """(cells, area in um2) of the logic from report_cell_usage, fill and tap cells left out."""
    match = re.search(r"^Cell type report:\s+Count\s+Area\n((?:\s+.*\n?)+)", text, re.M)
    if not match:
        raise FlowBenchError("no cell type report in the final report")
    rows = {}
    for line in match.group(1).splitlines():
        row = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not row:
            break
        rows[row.group(1)] = (int(row.group(2)), float(row.group(3)))
    if "Total" not in rows:
        raise FlowBenchError("no total in the cell type report")
    count, area = rows["Total"]
    for name in ("Fill cell", "Tap cell"):
        count -= rows.get(name, (0, 0.0))[0]
        area -= rows.get(name, (0, 0.0))[1]
    if count <= 0 or area <= 0:
        raise FlowBenchError(f"the cell type report leaves {count} cells in {area} um2")
    return count, area


def total_power_w(text):
    match = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%", text, re.M)
    if not match:
        raise FlowBenchError("no total in the power report")
    return float(match.group(4))


# FLOW

def run_flow(work, log):
    environment = dict(os.environ, FLOW_WORK=str(work))
    if not environment.get("FLOW_HOME"):
        raise FlowBenchError("FLOW_HOME is not set")
    with open(log, "w") as handle:
        for target in ("finish", "power"):
            done = subprocess.run([str(ROOT / "flow" / "run.sh"), target], cwd=ROOT, env=environment,
                                  stdout=handle, stderr=subprocess.STDOUT)
            if done.returncode:
                raise FlowBenchError(f"flow target {target} stopped with exit code {done.returncode}, see {log}")


def figures(work):
    reports = work.joinpath("reports", *STAGES)
    logs = work.joinpath("logs", *STAGES)
    final = read(reports / "6_hueds.rpt")
    slacks = corner_slacks(final)
    cells, area = cell_usage(read(logs / "6_report.log"))
    values = {
        "setup_slack_ns": worst_slack(slacks, "max"),
        "hold_slack_ns": worst_slack(slacks, "min"),
        "route_violations": route_violations(read(logs / "5_2_route.json")),
        "area_um2": area,
        "cells": cells,
        "power_typical_uw": total_power_w(read(reports / "6_hueds_power.rpt")) * 1e6,
    }
    for (corner, delay), value in sorted(slacks.items()):
        values[f"{'setup' if delay == 'max' else 'hold'}_slack_{corner}_ns"] = value
    return values, setup_warnings(final)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    parser.add_argument("--reuse", action="store_true", help="read the reports of a finished run in the work folder")
    args = parser.parse_args(argv)
    started = time.monotonic()
    work = pathlib.Path(args.workdir).resolve() / "flow"

    try:
        if not args.reuse:
            # the stock flow skips a stage whose result is there, so every run starts empty
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            run_flow(work, work.parent / "flow.log")
        values, warnings = figures(work)
    except FlowBenchError as error:
        print(f"# flow bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"# flow bench took {(time.monotonic() - started) / 60:.1f} minutes")
    if warnings:
        for line in warnings:
            print(f"# check_setup: {line}", file=sys.stderr)
        print("# flow bench failed: the final report leaves paths untimed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
