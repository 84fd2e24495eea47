import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lyspod.errors import MeasureError
from lyspod.resetlog import unknown_outputs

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


@needs_icarus
def test_flop_without_reset_is_counted(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    registers = rtl / "lyspod_regs.sv"
    text = registers.read_text()
    enable = "if (resetting || gate_write || port_gate)"
    assert text.count(enable) == 1
    registers.write_text(text.replace(enable, "if (gate_write || port_gate)"))
    # six bits of reg_rdata at the gate address
    assert unknown_outputs(simulate(rtl, tmp_path)) == 6


@needs_icarus
def test_bench_fails_without_simulator(tmp_path):
    environ = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py")], env=environ,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
