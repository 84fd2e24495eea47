#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
sys.path.insert(0, str(ROOT))

from lyspod.errors import MeasureError  # noqa: E402

DESIGN = "lyspod_top"
PLATFORM = "asap7"
CORNERS = {"slow": "slow", "fast": "fast"}
UNIT_LINE = re.compile(r"^time unit (\S+)$")
CORNER_LINE = re.compile(r"^corner (\S+) setup_slack (\S+) hold_slack (\S+)$")
VIOLATION_LINE = re.compile(r"^\s*violation type:", re.IGNORECASE)
ROUTE_COUNT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
MODULE_LINE = re.compile(r"^=== (\S+) ===$")
TOTAL_LINE = re.compile(r"^\s*(\d+)\s+\S+\s+cells$")
CELL_LINE = re.compile(r"^\s*(\d+)\s+[-+.0-9eE]+\s+(\S+_ASAP7_75t_\S+)$")
SCALE_TO_NS = {"ps": 1e-3, "ns": 1.0}


# REPORT PARSING

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} '{text}' is not a number") from None
    if value != value or abs(value) > 1e6:
        raise MeasureError(f"{what} is {text}, so no path was timed")
    return value


def derated_slacks(report):
    """Setup and hold slack in ns for each corner of 6_derated_timing.rpt; a missing or garbled line fails."""
    lines = [line.strip() for line in report.splitlines() if line.strip()]
    if not lines:
        raise MeasureError("the derated timing report is empty")
    unit = UNIT_LINE.match(lines[0])
    if not unit or unit.group(1) not in SCALE_TO_NS:
        raise MeasureError(f"the derated timing report has no known time unit: '{lines[0]}'")
    scale = SCALE_TO_NS[unit.group(1)]

    slacks = {}
    for line in lines[1:]:
        match = CORNER_LINE.match(line)
        if not match:
            raise MeasureError(f"unparsed line in the derated timing report: '{line}'")
        corner = match.group(1)
        if corner in slacks:
            raise MeasureError(f"corner {corner} appears twice in the derated timing report")
        slacks[corner] = {
            "setup": _number(match.group(2), f"setup slack at {corner}") * scale,
            "hold": _number(match.group(3), f"hold slack at {corner}") * scale,
        }
    missing = [corner for corner in CORNERS.values() if corner not in slacks]
    if missing:
        raise MeasureError(f"the derated timing report has no line for corner {', '.join(missing)}")
    return slacks


def route_violations(drc_report, route_log):
    """Violations left by the detailed router, from its DRC report and its last count in the log."""
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT_LINE.search, route_log.splitlines()) if match]
    if not counts:
        raise MeasureError("the detailed-route log has no 'Number of violations' line")
    markers = sum(1 for line in drc_report.splitlines() if VIOLATION_LINE.match(line))
    if markers != counts[-1]:
        raise MeasureError(f"the DRC report lists {markers} violations and the router's log {counts[-1]}")
    return markers


def synthesis_size(report):
    """Standard cells and flip-flops of the design's module in Yosys's synth_stat.txt; the cell lines must
    add up to the total, and a missing or garbled report fails."""
    modules = [match.group(1) for match in map(MODULE_LINE.match, report.splitlines()) if match]
    if modules != [DESIGN]:
        raise MeasureError(f"the synthesis report holds modules {modules}, not {DESIGN} alone")
    totals = [int(match.group(1)) for match in map(TOTAL_LINE.match, report.splitlines()) if match]
    if len(totals) != 1:
        raise MeasureError(f"the synthesis report has {len(totals)} cell totals")
    counts = {}
    for line in report.splitlines():
        match = CELL_LINE.match(line)
        if match:
            if match.group(2) in counts:
                raise MeasureError(f"cell {match.group(2)} is listed twice in the synthesis report")
            counts[match.group(2)] = int(match.group(1))
    if sum(counts.values()) != totals[0]:
        raise MeasureError(f"the synthesis report's cells add up to {sum(counts.values())}, not {totals[0]}")
    flip_flops = sum(count for name, count in counts.items() if name.startswith("DFF"))
    return {"cells": totals[0], "flip_flops": flip_flops}


def figures(work):
    """The five figures of a finished run under the work folder."""
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    paths = {
        "synthesis": reports / "synth_stat.txt",
        "timing": reports / "6_derated_timing.rpt",
        "drc": reports / "5_route_drc.rpt",
        "route": logs / "5_2_route.log",
    }
    for name, path in paths.items():
        if not path.is_file():
            raise MeasureError(f"missing {name} report {path}")

    slacks = derated_slacks(paths["timing"].read_text())
    return {
        **synthesis_size(paths["synthesis"].read_text()),
        "setup_slack_slow_ns": slacks[CORNERS["slow"]]["setup"],
        "hold_slack_slow_ns": slacks[CORNERS["slow"]]["hold"],
        "setup_slack_fast_ns": slacks[CORNERS["fast"]]["setup"],
        "hold_slack_fast_ns": slacks[CORNERS["fast"]]["hold"],
        "route_violations": route_violations(paths["drc"].read_text(), paths["route"].read_text()),
    }


# FLOW

def run_flow(work, cores):
    environment = dict(os.environ, TMPDIR="/tmp")
    command = [
        "make", "-C", environment["FLOW_HOME"],
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}",
        "FLOW_VARIANT=base",
        f"NUM_CORES={cores}",
        "finish",
    ]
    print(" ".join(command), flush=True)
    return subprocess.run(command, env=environment).returncode


def draw_layout(work):
    """The routed layout as a PNG beside the flow's results, drawn by plot_layout.py in $PYTHON_EXE."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise MeasureError("PYTHON_EXE is not set, so the layout cannot be drawn")
    picture = work / f"{DESIGN}.png"
    result = subprocess.run([python, str(FLOW / "plot_layout.py"), "--work", str(work), "--out", str(picture)])
    if result.returncode != 0 or not picture.is_file():
        raise MeasureError(f"plot_layout.py did not draw {picture}")
    return picture


def default_work():
    """The bench's own run folder under signoff, else build/flow."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / "flow" if folder else ROOT / "build" / "flow"


def main():
    parser = argparse.ArgumentParser(description="Run the stock ORFS flow on lyspod_top and print its figures.")
    parser.add_argument("--work", type=Path, default=None, help="flow work folder (default: $SIGNOFF_DIR/flow)")
    parser.add_argument("--cores", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--report-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()
    work = (args.work or default_work()).resolve()

    if not args.report_only:
        status = run_flow(work, args.cores)
        if status != 0:
            print(f"error: the flow stopped with status {status}, see {work / 'logs'}", file=sys.stderr)
            return 1

    try:
        values = figures(work)
        print(f"layout picture: {draw_layout(work)}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
