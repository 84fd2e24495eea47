import pytest

from lyspod import dlycode
from lyspod.lane import ROOT, Codes, LaneError, Stimulus, lane_deck, operating_point, subckt_ports


def test_operating_point_keeps_nodes_and_drops_branches():
    raw = {"v(pad_rx)": [0.36], "v(xodt.xseg0.e5)": [0.63], "i(vvdd_rx)": [-1e-3]}
    assert operating_point(raw, 0.665) == {"pad_rx": 0.36, "xodt.xseg0.e5": 0.63}


def test_false_operating_point_fails_either_side():
    with pytest.raises(LaneError, match="xodt.xseg0.e5"):
        operating_point({"v(pad_rx)": [0.36], "v(xodt.xseg0.e5)": [-6249.5]}, 0.735)
    with pytest.raises(LaneError, match="outside the rails"):
        operating_point({"v(pad_rx)": [0.9]}, 0.7)
    with pytest.raises(LaneError):
        operating_point({"i(vvdd_rx)": [-1e-3]}, 0.7)


def test_deck_connects_every_port_and_starts_from_the_point():
    stimulus = Stimulus(cycles=[[0, 1] * 4] * 3, aggressor_a=[0, 1] * 12, aggressor_b=[1, 0] * 12)
    codes = Codes(zqpd=40, zqpu=40, vref=79, delay=36)
    op_deck, _, _ = lane_deck("h", "n", "b", stimulus, codes, dlycode.selects, ["Vsrc src 0 0"])
    assert ".options klu=0 rshunt=1e12" in op_deck and "op" in op_deck.splitlines()
    deck, saved, currents = lane_deck("h", "n", "b", stimulus, codes, dlycode.selects, ["Vsrc src 0 0"],
                                      initial={"src": 0.0, "pad_rx": 0.4})
    lines = deck.splitlines()
    assert ".ic v(pad_rx)=0.4" in lines
    assert not any(line.startswith(".ic v(src)") for line in lines)
    assert any(line.startswith(".tran") and line.endswith("uic") for line in lines)
    assert "i(Vvdd_rx)" in currents and "outp" in saved
    for line in lines:
        if line.startswith("Xsamp_even"):
            assert len(line.split()) - 2 == len(subckt_ports(ROOT / "spice/rx_sampler.sp", "rx_sampler"))


def test_wrong_code_width_fails():
    stimulus = Stimulus(cycles=[[0] * 8], aggressor_a=[0] * 8, aggressor_b=[0] * 8)
    with pytest.raises(LaneError, match="bits"):
        lane_deck("h", "n", "b", stimulus, Codes(zqpd=64, zqpu=40, vref=79, delay=36), dlycode.selects, [])
