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
    text, _ = delaybench.deck(corner(), "/tmp/bench.sp", codes, starts, 7.4111e-9, "delay.txt", 40)
    words = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    assert float(words[1]) == pytest.approx(2e-12)
    assert float(words[2]) == pytest.approx(7.412e-9)


def test_strobe_holds_dqs_t_low_until_the_first_rising_edge():
    true_points, comp_points = delaybench.strobe_control(2.0e-9)
    assert true_points[0] == (0.0, 1) and comp_points[0] == (0.0, 0)
    # the first edge releases DQS_t and pulls DQS_c low, with its mid-swing at STROBE_START
    (a, before), (b, after) = true_points[1:3]
    assert (before, after) == (1, 0) and (a + b) / 2 == pytest.approx(delaybench.STROBE_START)
    assert [level for _, level in comp_points[1:3]] == [0, 1]
    edges = (len(true_points) - 1) // 2
    assert edges % 2 == 0 and edges == 2 * int((2.0e-9 - delaybench.STROBE_START) // (2 * delaybench.HALF))
    assert true_points[-1][1] == 1


def test_strobe_without_a_whole_cycle_fails():
    with pytest.raises(MeasureError, match="strobe cycle"):
        delaybench.strobe_control(delaybench.STROBE_START + 0.2e-9)


def test_deck_drives_the_strobe_through_pads_termination_and_receiver():
    codes, starts, stop = delaybench.plan(corner())
    text, saved = delaybench.deck(corner(), "/tmp/bench.sp", codes, starts, stop, "delay.txt", 50)
    lines = text.splitlines()
    legs = [line for line in lines if line.endswith(" odt_pu")]
    assert len(legs) == 2
    # code 50 is 110010, so zq_n0, zq_n2 and zq_n3 are tied high (legs off) and the others low
    for line in legs:
        ties = line.split()[2:8]
        assert ties == ["vdd_stb", "0", "vdd_stb", "vdd_stb", "0", "0"]
    receiver = next(line for line in lines if line.endswith(" dqs_rx")).split()
    assert receiver[1:3] == ["dqst_rx", "dqsc_rx"] and receiver[4] == "dqs_ck"
    assert sum(line.endswith(" interposer1") for line in lines) == 2
    assert not any("INVx2" in line for line in lines)
    assert "dqs_ck" in saved


def test_cell_netlist_adds_only_the_missing_strobe_leaves(tmp_path):
    path = delaybench.cell_netlist(CASES / "delay_netlist_partial.sp", tmp_path)
    included = [line.split()[1] for line in path.read_text().splitlines()]
    assert included[0] == str((CASES / "delay_netlist_partial.sp").resolve())
    assert sorted(Path(name).name for name in included[1:]) == ["drv_segment.sp", "odt_segment.sp"]


def test_cell_netlist_without_the_sign_off_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        delaybench.cell_netlist(tmp_path / "missing.sp", tmp_path)
