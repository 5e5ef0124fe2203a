#!/usr/bin/env python3
"""Cruvia logic through the stock ORFS flow, timed one corner at a time."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
REPORT_TCL = FLOW_DIR / "report_corner.tcl"
VARIANT = "cruvia"
CORNERS = ("slow", "fast")

# Anything beyond this is OpenSTA's INF, which means no constrained path was found
SLACK_LIMIT_NS = 1.0e6


class FlowError(Exception):
    pass


# report parsing

def parse_worst_slack(text, kind):
    """Worst slack in ns from report_worst_slack -max (kind "max") or -min (kind "min")."""
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise FlowError(f"worst slack {kind} is not a number: {values[0]!r}") from None
    if not math.isfinite(slack) or abs(slack) > SLACK_LIMIT_NS:
        raise FlowError(f"worst slack {kind} is {values[0]}: no constrained path")
    return slack


def parse_cells(text):
    """Logic cell count and cell area (um2) printed by report_corner.tcl."""
    count = re.findall(r"^logic cells (\d+)\s*$", text, re.MULTILINE)
    area = re.findall(r"^logic cell area (\S+) um2\s*$", text, re.MULTILINE)
    if len(count) != 1 or len(area) != 1:
        raise FlowError("cell count or cell area missing from the corner report")
    cells, area_um2 = int(count[0]), float(area[0])
    if cells <= 0 or not area_um2 > 0:
        raise FlowError(f"routed design is empty ({cells} cells, {area_um2} um2)")
    return cells, area_um2


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' report texts (corner -> text)."""
    if not reports:
        raise FlowError("no corner reports")
    setup = min(parse_worst_slack(text, "max") for text in reports.values())
    hold = min(parse_worst_slack(text, "min") for text in reports.values())
    return setup, hold


def count_route_violations(drc_report, route_log):
    """Violations left by the detailed router, from its DRC report, checked against its log.

    The router writes an empty report when it ends clean, so the log's last count must
    agree with the report before either is believed.
    """
    entries = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if entries == 0 and drc_report.strip():
        raise FlowError("route DRC report has text but no 'violation type:' entry")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("detailed route log has no final violation count (DRT-0199)")
    logged = int(counts[-1])
    if logged != entries:
        raise FlowError(f"route DRC report lists {entries} violations, the router log {logged}")
    return entries


# running

def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}:\n"
                        + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def make_command(flow_home, work, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1", *targets]


def flow_variables(flow_home, work, names):
    command = make_command(flow_home, work, "--no-print-directory", "-s",
                           *(f"print-{name}" for name in names))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"reading the flow's variables failed:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables not printed: {' '.join(missing)}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", "build/flow")),
                        help="folder for the flow's results, logs and reports")
    args = parser.parse_args()

    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / "ihp-sg13g2").is_dir():
        raise FlowError(f"FLOW_HOME ({flow_home}) is not an ORFS flow folder with ihp-sg13g2")
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR",
             *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)]
    variables = flow_variables(flow_home, work, names)

    # Start from nothing, so that every figure comes from this run
    for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR"):
        shutil.rmtree(variables[name], ignore_errors=True)

    # The flow's `make lvs` fails as installed on this machine, so it is left out.
    run(make_command(flow_home, work, "finish"), work / "flow.log")

    results = Path(variables["RESULTS_DIR"])
    reports = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"expected one {corner} library, got: {' '.join(libraries)}")
        env = dict(os.environ,
                   FLOW_ODB=str(results / "6_final.odb"),
                   FLOW_SPEF=str(results / "6_final.spef"),
                   FLOW_SDC=str(SDC),
                   FLOW_LIB=libraries[0])
        log = work / f"sta_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(REPORT_TCL)], log, env)
        reports[corner] = read(log)

    for corner, text in reports.items():
        print(f"{corner}: setup {parse_worst_slack(text, 'max'):.3f} ns, "
              f"hold {parse_worst_slack(text, 'min'):.3f} ns")
    cells, area_um2 = parse_cells(reports[CORNERS[0]])
    print(f"routed cruvia_logic: {cells} cells, {area_um2:.1f} um2 of cells, fill excluded")

    setup, hold = worst_slacks(reports)
    violations = count_route_violations(read(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"),
                                        read(Path(variables["LOG_DIR"]) / "5_2_route.log"))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
