import re
from pathlib import Path

import pytest

from lyspod import delaybench, dlycode, env
from lyspod.errors import MeasureError

CASES = Path(__file__).parent / "cases"


def corner(process="tt", wirescale=1.0):
    return env.Corner(name="tt", process=process, vdd=0.7, temp=25.0, rscale=1.0, cscale=1.0, lscale=1.0,
                      wirescale=wirescale, folder=Path("/tmp"), header=Path("/tmp/header.sp"),
                      netlist=Path("/tmp/cells.sp"))


def test_trims_tie_to_mid_code_by_name():
    ties = delaybench.trim_ties(CASES / "rx_sampler_trim7.sp")
    assert ties == {f"trim{k}": ("vdd_rx" if k == 6 else "0") for k in range(7)}


def test_trims_of_the_present_sampler_have_the_top_bit_set():
    ties = delaybench.trim_ties()
    top = max(ties, key=lambda name: int(name[4:]))
    assert ties[top] == "vdd_rx"
    assert all(level == "0" for name, level in ties.items() if name != top)


def test_sampler_without_trims_fails():
    with pytest.raises(MeasureError, match="no trim"):
        delaybench.trim_ties(CASES / "rx_sampler_notrim.sp")


def test_plan_rises_from_code_zero_and_waits_after_jumps():
    codes, starts, stop = delaybench.plan(corner())
    assert codes[0] == 0 and codes == sorted(codes)
    windows = [b - a for a, b in zip(starts[1:], starts[2:] + [stop - delaybench.TAIL])]
    jumps = [b - a for a, b in zip(codes, codes[1:])]
    assert min(windows) >= delaybench.DWELL
    assert windows.index(max(windows)) == jumps.index(max(jumps))


def test_plan_stretches_with_wire_load():
    _, _, short = delaybench.plan(corner())
    _, _, long = delaybench.plan(corner(wirescale=2.0))
    assert long > short


def test_unknown_process_fails():
    with pytest.raises(MeasureError, match="process"):
        delaybench.plan(corner(process="sf"))


def test_idle_state_matches_switch_rails():
    lines = delaybench.idle_state(0.7)
    levels = dict(re.match(r"\.ic v\((\S+)\)=(\S+)$", line).groups() for line in lines)
    assert levels["xline.x0.xc"] == "0" and levels["xline.n1"] == "0"
    assert levels["xline.x1.xc"] == "0.7" and levels["xline.n2"] == "0.7"
    assert levels["xline.xin.xf"] == "0.7" and levels["dly_out"] == "0.7"
    assert len([net for net in levels if net.startswith("xline.x") and net.endswith(".xf")]) == dlycode.CELLS + 3


def test_select_sources_switch_only_changed_ports():
    lines = delaybench.select_sources([0, 1, 4], [0.0, 1e-9, 2e-9])
    by_port = {line.split()[1][4:]: line for line in lines}
    assert len(by_port) == len(dlycode.ports())
    assert by_port["fine0"].count("{vdd*") == 5
    assert by_port["coarse_n1"].count("{vdd*") == 1


def test_deck_stop_is_rounded_up_to_whole_steps(monkeypatch):
    monkeypatch.setattr(delaybench, "STEP", 2e-12)
    codes, starts, _ = delaybench.plan(corner())
    text, _ = delaybench.deck(corner(), "/tmp/bench.sp", codes, starts, 7.4111e-9, "delay.txt")
    words = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    assert float(words[1]) == pytest.approx(2e-12)
    assert float(words[2]) == pytest.approx(7.412e-9)
