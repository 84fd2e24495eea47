import shutil
from pathlib import Path

import pytest

from lyspod.charrun import OPTION_SETS, Runner
from lyspod.errors import MeasureError

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")


@needs_ngspice
def test_transient_that_stops_early_fails(tmp_path):
    deck = "\n".join(["rc", "V1 a 0 pulse(0 1 1n 10p 10p 1n 2n)", "R1 a b 1k", "C1 b 0 1p",
                      ".tran 10p 3n", ".control", "set wr_singlescale", "set wr_vecnames", "run",
                      "wrdata wave.txt v(b)", ".endc", ".end"])
    runner = Runner(tmp_path)
    runner.run("rc", deck, 3e-9)
    with pytest.raises(MeasureError, match="stopped"):
        runner.run("rc_short", deck, 5e-9)
    assert runner.cpu["rc"] > 0


@needs_ngspice
def test_failed_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        Runner(tmp_path).run("bad", "bad\nR1 a 0 1k\nX1 a 0 missing_cell\n.op\n.end\n")


@needs_ngspice
def test_deck_with_the_first_solver_options_runs(tmp_path):
    deck = "\n".join(["rc", OPTION_SETS[0], "V1 a 0 1", "R1 a b 1k", "C1 b 0 1p", ".tran 10p 1n", ".control",
                      "set wr_singlescale", "set wr_vecnames", "run", "wrdata wave.txt v(b)", ".endc", ".end"])
    folder = Runner(tmp_path).run("rc", deck, 1e-9)
    assert OPTION_SETS[0] in (folder / "rc.sp").read_text()
