import importlib.util
import sys
from pathlib import Path

import pytest

from lyspod.errors import MeasureError

ROOT = Path(__file__).parents[1]
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

TIMING = """time unit ps
corner slow setup_slack 35.20 hold_slack 12.04
corner fast setup_slack 410.75 hold_slack -3.50
"""

DRC = """violation type: Short
    srcs: net12 net13
    bbox = ( 10.2, 4.1 ) - ( 10.3, 4.2 ) on Layer M2
violation type: Metal Spacing
    srcs: net40 net41
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M3
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 120.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""


SYNTHESIS = """20. Printing statistics.

=== lyspod_top ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
      520        - wires
       31        - ports
      100  12.5 cells
       60    5.226   AND2x2_ASAP7_75t_L
       30   10.920   DFFHQx4_ASAP7_75t_L
        8    3.032   DFFASRHQNx1_ASAP7_75t_L
        2    0.088   INVx1_ASAP7_75t_L

   Chip area for module '\\lyspod_top': 19.3
"""


# SYNTHESIS SIZE

def test_cells_and_flip_flops_are_counted():
    assert flow_run.synthesis_size(SYNTHESIS) == {"cells": 100, "flip_flops": 38}


@pytest.mark.parametrize("text", [
    "",
    SYNTHESIS.replace("      100  12.5 cells", "      101  12.5 cells"),
    SYNTHESIS.replace("=== lyspod_top ===", "=== lyspod_logic ==="),
    SYNTHESIS + "\n=== prbs7 ===\n",
    SYNTHESIS.replace("      100  12.5 cells\n", ""),
    SYNTHESIS.replace("    2    0.088   INVx1_ASAP7_75t_L", "    2    0.088   AND2x2_ASAP7_75t_L"),
])
def test_bad_synthesis_report_fails(text):
    with pytest.raises(MeasureError):
        flow_run.synthesis_size(text)


# DERATED TIMING

def test_slacks_are_read_in_ns():
    slacks = flow_run.derated_slacks(TIMING)
    assert slacks["slow"]["setup"] == pytest.approx(0.0352)
    assert slacks["slow"]["hold"] == pytest.approx(0.01204)
    assert slacks["fast"]["setup"] == pytest.approx(0.41075)
    assert slacks["fast"]["hold"] == pytest.approx(-0.0035)


def test_ns_unit_is_kept():
    text = "time unit ns\ncorner slow setup_slack 0.5 hold_slack 0.1\ncorner fast setup_slack 0.7 hold_slack 0.02\n"
    assert flow_run.derated_slacks(text)["fast"]["hold"] == pytest.approx(0.02)


@pytest.mark.parametrize("text", [
    "",
    "corner slow setup_slack 1 hold_slack 1\ncorner fast setup_slack 1 hold_slack 1\n",
    "time unit ps\ncorner slow setup_slack 35.20 hold_slack 12.04\n",
    "time unit ps\ncorner slow setup_slack 35.20 hold_slack 12.04\ncorner fast setup_slack nan hold_slack 1\n",
    "time unit ps\ncorner slow setup_slack 35.20 hold_slack x\ncorner fast setup_slack 1 hold_slack 1\n",
    "time unit ps\ncorner slow setup_slack 1e+30 hold_slack 1\ncorner fast setup_slack 1 hold_slack 1\n",
    TIMING + "worst slack max 3\n",
    TIMING + "corner fast setup_slack 1 hold_slack 1\n",
    TIMING.replace("ps", "fs"),
])
def test_bad_timing_report_fails(text):
    with pytest.raises(MeasureError):
        flow_run.derated_slacks(text)


# ROUTE VIOLATIONS

def test_violations_are_counted():
    assert flow_run.route_violations(DRC, ROUTE_LOG) == 2


def test_clean_route_reads_zero():
    assert flow_run.route_violations("", ROUTE_LOG.replace("= 2.", "= 0.")) == 0


def test_route_without_count_fails():
    with pytest.raises(MeasureError):
        flow_run.route_violations("", "[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_report_and_log_disagreeing_fails():
    with pytest.raises(MeasureError):
        flow_run.route_violations(DRC, ROUTE_LOG.replace("= 2.", "= 0."))


# RUN FOLDER

def test_missing_reports_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        flow_run.figures(tmp_path)


def test_work_folder_follows_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow_run.default_work() == tmp_path / "flow"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert flow_run.default_work() == ROOT / "build" / "flow"


def test_layout_picture_needs_python_exe(monkeypatch, tmp_path):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(MeasureError, match="PYTHON_EXE"):
        flow_run.draw_layout(tmp_path)


def test_layout_picture_without_gds_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    with pytest.raises(MeasureError, match="did not draw"):
        flow_run.draw_layout(tmp_path)
