import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lyspod.errors import MeasureError
from lyspod.resetlog import unknown_outputs, vref_select_errors

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


# PARSER

def test_clean_log_reads_zero():
    assert unknown_outputs((CASES / "reset_clean.log").read_text()) == 0


def test_count_is_read_exactly():
    assert unknown_outputs("output_bits = 419\nunknown_outputs = 12\n") == 12


@pytest.mark.parametrize("case", ["reset_unknown.log", "reset_missing.log", "reset_garbled.log",
                                  "reset_twice.log"])
def test_bad_log_fails(case):
    with pytest.raises(MeasureError):
        unknown_outputs((CASES / case).read_text())


@pytest.mark.parametrize("text", ["", "unknown_outputs =\n", "unknown_outputs = -1\n", "unknown_outputs = 1.5\n"])
def test_bad_value_fails(text):
    with pytest.raises(MeasureError):
        unknown_outputs(text)


def test_select_errors_are_read_apart_from_unknowns():
    log = "output_bits = 484\nunknown_outputs = 0\nvref_select_errors = 5\n"
    assert vref_select_errors(log) == 5
    assert unknown_outputs(log) == 0
    assert vref_select_errors((CASES / "reset_clean.log").read_text()) == 0


@pytest.mark.parametrize("text", ["unknown_outputs = 0\n", "vref_select_errors = x\n",
                                  "vref_select_errors = 1\nvref_select_errors = 0\n"])
def test_bad_select_count_fails(text):
    with pytest.raises(MeasureError):
        vref_select_errors(text)


# BENCH

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def simulate(rtl, folder):
    image = folder / "tb_reset.vvp"
    sources = [str(ROOT / "tb" / "tb_reset.sv")] + sorted(str(path) for path in rtl.glob("*.sv"))
    environ = dict(os.environ, TMPDIR="/tmp")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True, env=environ)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, env=environ, capture_output=True,
                            text=True)
    return result.stdout


def changed_rtl(folder, name, old, new):
    """A copy of rtl/ with one text of one file replaced; the text must occur once."""
    rtl = folder / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return rtl


@needs_icarus
def test_flop_without_reset_is_counted(tmp_path):
    rtl = changed_rtl(tmp_path, "lyspod_regs.sv", "if (resetting || gate_write || port_gate)",
                      "if (gate_write || port_gate)")
    # six bits of reg_rdata at the gate address
    assert unknown_outputs(simulate(rtl, tmp_path)) == 6


@needs_icarus
def test_select_buses_in_the_wrong_dq_order_are_caught(tmp_path):
    rtl = changed_rtl(tmp_path, "lyspod_top.sv", ".coarse(vref_coarse[8*k +: 8])",
                      ".coarse(vref_coarse[8*(DQ - 1 - k) +: 8])")
    log = simulate(rtl, tmp_path)
    # the reset code is the same on every DQ, so only the eight codes of their own show it
    assert vref_select_errors(log) == 8
    assert unknown_outputs(log) == 0


@needs_icarus
def test_clean_rtl_has_no_select_errors(tmp_path):
    log = simulate(ROOT / "rtl", tmp_path)
    assert vref_select_errors(log) == 0
    assert unknown_outputs(log) == 0


@needs_icarus
def test_bench_fails_without_simulator(tmp_path):
    environ = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py")], env=environ,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
