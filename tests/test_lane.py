import numpy as np
import pytest

from lyspod.lane import (ROOT, Codes, LaneError, Stimulus, check_rails, driven_nets, gate_times, lane_deck, relative_error,
                         strobe_control, subckt_ports, trim_width, vref_selects)

CASES = ROOT / "tests" / "cases"


def burst(first_aggressor_bit=1):
    serial = [1] * 32 + [0, 1] * 64 + [1] * 16
    aggressor = [first_aggressor_bit] + [1] * 31 + [1, 0] * 64 + [1] * 16
    return Stimulus(serial=serial, aggressor_a=aggressor, aggressor_b=list(serial), burst_start=32)


def codes(**changes):
    values = dict(zqpd=40, zqpu=40, vref=79, delay=36, gate_open=4, latency=9)
    values.update(changes)
    return Codes(**values)


def deck_of(stimulus, **changes):
    return lane_deck("h", "n", "b", stimulus, codes(**changes), ["Vsrc src 0 0"], 0.54, 100e-12)


def levels(points):
    numbers = [float(word) for word in points.split()]
    return list(zip(numbers[::2], numbers[1::2]))


def level_at(points, t):
    times, values = zip(*points)
    return float(np.interp(t, times, values))


def test_bench_controls_are_left_out_of_the_rail_check():
    # the first aggressor bit is 0, so its pod_source control starts at 1 V, above a 0.665 V supply
    stimulus = burst(first_aggressor_bit=0)
    deck, _, _ = deck_of(stimulus)
    assert "Vagga agga_ctl 0 pwl(0.0000e+00 1.0" in deck
    waves = {"v(agga_ctl)": np.array([1.0, 1.0, 0.0]), "v(pad_rx)": np.array([0.1, 0.66, 0.4]),
             "v(vref)": np.array([0.5, 0.5, 0.5]), "i(vvdd_rx)": np.array([-1e-3, 2.0, 0.0])}
    bench = driven_nets(deck)
    assert {"agga_ctl", "aggb_ctl", "dqst_ctl", "dqsc_ctl", "vdd_rx", "gate"} <= bench
    assert "vref" not in bench and "pad_rx" not in bench
    assert check_rails(waves, 0.665, bench) == 2
    with pytest.raises(LaneError, match="agga_ctl"):
        check_rails(waves, 0.665, set())


def test_rail_check_fails_on_a_circuit_node_either_side():
    bench = driven_nets(deck_of(burst())[0])
    with pytest.raises(LaneError, match="pad_rx"):
        check_rails({"v(pad_rx)": np.array([0.3, 0.9])}, 0.7, bench)
    with pytest.raises(LaneError, match="outp"):
        check_rails({"v(pad_rx)": np.array([0.3]), "v(outp)": np.array([-0.2])}, 0.7, bench)
    with pytest.raises(LaneError):
        check_rails({"i(vvdd_rx)": np.array([0.0])}, 0.7, bench)
    with pytest.raises(LaneError):
        check_rails({"v(outp)": np.array([np.nan])}, 0.7, bench)


def test_transient_starts_from_zero_with_ramped_supplies():
    deck, saved, currents = deck_of(burst())
    lines = deck.splitlines()
    assert not any(line.split()[0] in (".ic", ".op", "op") for line in lines if line.split())
    assert any(line.startswith(".tran") and line.endswith("uic") for line in lines)
    assert "Vvdd_rx vdd_rx 0 pwl(0 0 1.0000e-10 {vdd})" in lines
    assert "i(Vvdd_rx)" in currents and "outp" in saved


def test_strobe_follows_the_dram_timing():
    stimulus = burst()
    t_points, c_points = (levels(points) for points in strobe_control(stimulus))
    launch = stimulus.launch
    # control 1 pulls a leg low
    assert level_at(t_points, launch(15.5)) == 0 and level_at(c_points, launch(15.5)) == 0
    assert level_at(t_points, launch(18)) == 1 and level_at(c_points, launch(18)) == 0
    assert level_at(t_points, launch(20.5)) == 0 and level_at(c_points, launch(20.5)) == 1
    assert level_at(t_points, launch(32.5)) == 0 and level_at(t_points, launch(33.5)) == 1
    assert level_at(t_points, launch(170.5)) == 0 and level_at(t_points, launch(171.5)) == 1
    assert level_at(t_points, launch(174)) == 1 and level_at(c_points, launch(174)) == 0
    assert level_at(t_points, launch(176.5)) == 0 and level_at(c_points, launch(176.5)) == 0
    # 76 tCK of toggling, then the release
    # each control edge has its mid-swing on its instant
    released = [0.5 * (t + u) for (t, a), (u, b) in zip(t_points, t_points[1:]) if a == 1 and b == 0]
    assert len(released) == 77 and abs(released[0] - launch(20)) < 1e-15
    assert abs(released[-2] - launch(170)) < 1e-15 and abs(released[-1] - launch(176)) < 1e-15
    assert abs(level_at(t_points, launch(20)) - 0.5) < 1e-9 and abs(level_at(c_points, launch(20)) - 0.5) < 1e-9


def test_strobe_leads_by_the_transmitter_pad_delay():
    stimulus = burst()
    stimulus.timing.strobe_lead = 550e-12
    t_points, _ = (levels(points) for points in strobe_control(stimulus))
    launch = lambda index: stimulus.launch(index) + 550e-12
    assert level_at(t_points, launch(15.5)) == 0 and level_at(t_points, launch(18)) == 1
    assert level_at(t_points, stimulus.launch(18)) == 0
    assert level_at(t_points, launch(20.5)) == 0 and level_at(t_points, launch(21.5)) == 1


def test_gate_opens_in_the_announcement_word_and_closes_mid_postamble():
    stimulus = burst()
    opening, closing = gate_times(stimulus, 5, 90e-12)
    assert abs(opening - (stimulus.launch(21) + 90e-12)) < 1e-15
    assert abs(closing - opening - (16 * 8 + 28) * 125e-12) < 1e-15    # lyspod_burst: g + 16 BL + 28
    for outside in (64, -1):
        with pytest.raises(LaneError):
            gate_times(stimulus, outside, 90e-12)


def test_trim_width_comes_from_the_port_list():
    assert trim_width(CASES / "rx_sampler_7b.sp") == 7
    width = trim_width()
    deck, _, _ = deck_of(burst())
    for line in deck.splitlines():
        if line.startswith("Xsamp_even"):
            ports = subckt_ports(ROOT / "spice/rx_sampler.sp", "rx_sampler")
            nets = dict(zip(ports, line.split()[1:]))
            zero = 1 << (width - 1)
            assert [nets[f"trim{k}"] == "vdd_rx" for k in range(width)] == [bool(zero >> k & 1) for k in range(width)]
    with pytest.raises(LaneError):
        deck_of(burst(), trim_odd=1 << width)


def test_wrong_code_width_fails():
    with pytest.raises(LaneError, match="bits"):
        deck_of(burst(), zqpd=64)
    with pytest.raises(LaneError, match="bits"):
        deck_of(burst(), vref=128)


def test_relative_error_is_against_the_transistors():
    assert relative_error(0.44, 0.40) == pytest.approx(10.0)
    assert relative_error(0.40, 0.44) == pytest.approx(9.0909, rel=1e-4)
    assert relative_error(0.2, 0.4) == pytest.approx(50.0)
    for model, reference in ((0.3, 0.0), (float("nan"), 0.4), (0.3, -0.4)):
        with pytest.raises(LaneError):
            relative_error(model, reference)


def test_transient_stop_is_rounded_up_to_whole_steps():
    from lyspod.lane import tran_line

    assert tran_line(1e-12, 21.8e-9) == ".tran 1.000e-12 2.1800e-08 uic"
    assert tran_line(1.5e-12, 21.8e-9) == ".tran 1.500e-12 2.1801e-08 uic"
    assert tran_line(2e-12, 5.8e-9) == ".tran 2.000e-12 5.8000e-09 uic"
    stimulus = burst()
    stimulus.timing.step = 1.5e-12
    words = next(line for line in deck_of(stimulus)[0].splitlines() if line.startswith(".tran")).split()
    assert float(words[1]) == pytest.approx(1.5e-12)
    assert float(words[2]) >= stimulus.stop * (1 - 1e-6)
    assert abs(float(words[2]) / 1.5e-12 - round(float(words[2]) / 1.5e-12)) < 1e-3


def test_lead_in_lets_the_delay_lines_settle_before_the_strobe():
    # at ss_cold the lines' own power-up edges reach the probe line's output until 1.4 ns
    stimulus = Stimulus(serial=[1] * 176, aggressor_a=[1] * 176, aggressor_b=[1] * 176)
    assert stimulus.announce == 16 and stimulus.static_start == 16
    assert stimulus.launch(stimulus.toggle_start) >= 2.5e-9
    opening, _ = gate_times(stimulus, 0, 531e-12)
    assert opening > 2e-9


# VREF START

def test_printed_vref_reads_the_operating_point():
    from lyspod.lane import printed_vref
    log = "Doing analysis at TEMP = 25\nv(vref) = 5.147256e-01\n"
    assert printed_vref(log, 0.7) == pytest.approx(0.5147256)


@pytest.mark.parametrize("log", [
    "",
    "Error: no such vector v(vref)\n",
    "v(vref) = 5.1e-01\nv(vref) = 5.2e-01\n",
    "v(vref) = 5.1e-0x\n",
    "v(vref) = 7.5e-01\n",
    "v(vref) = -1.0e-03\n",
])
def test_printed_vref_without_a_sensible_value_is_none(log):
    from lyspod.lane import printed_vref
    assert printed_vref(log, 0.7) is None


def test_receiver_with_offsets_takes_the_place_of_the_plain_cells(tmp_path):
    from lyspod import offsetcells
    from lyspod.lane import Receiver
    cells = (ROOT / "spice" / "rx_bias.sp").read_text() + (ROOT / "spice" / "rx_preamp.sp").read_text() \
        + (ROOT / "spice" / "rx_sampler.sp").read_text()
    path = tmp_path / "receiver_cells.sp"
    path.write_text(offsetcells.receiver_variant(cells, (ROOT / "spice" / "rx_front.sp").read_text(), "r7_ppp",
                                                 offsetcells.pair_shifts(1, 1, 1)))
    names = offsetcells.receiver_names("r7_ppp")
    own = Receiver(path=path, front=names["rx_front"],
                   samplers={"even": names["rx_sampler_even"], "odd": names["rx_sampler_odd"]})
    deck, _, _ = lane_deck("h", "n", "b", burst(), codes(), ["Vsrc src 0 0"], 0.54, 100e-12, receiver=own)
    assert f".include {path}" in deck
    lines = deck.splitlines()
    assert next(line for line in lines if line.startswith("Xfront ")).split()[-1] == "rx_front_r7_ppp"
    assert next(line for line in lines if line.startswith("Xsamp_even ")).split()[-1] == "rx_sampler_r7_ppp_even"
    assert next(line for line in lines if line.startswith("Xsamp_odd ")).split()[-1] == "rx_sampler_r7_ppp_odd"
    assert path.read_text().count("delvtrand=1.500000e-02") == 3
    plain, _, _ = lane_deck("h", "n", "b", burst(), codes(), ["Vsrc src 0 0"], 0.54, 100e-12)
    assert "rx_sampler_r7" not in plain and "receiver_cells" not in plain


def test_strobe_front_ties_the_termination_code_on_both_legs():
    from lyspod.lane import strobe_front
    lines = strobe_front("0 0", "0 1", 1)
    odt = [line for line in lines if line.startswith("X") and line.endswith(" odt_pu")]
    assert [line.split()[0] for line in odt] == ["Xdqst_odt", "Xdqsc_odt"]
    for line in odt:
        # ports en_n, zq_n0..zq_n5: zq_n0 low for code bit 0 set, the other five high
        assert line.split()[1:8] == ["0", "0"] + ["vdd_stb"] * 5
    assert lines[:2] == ["Vdqst_ctl dqst_ctl 0 pwl(0 0)", "Vdqsc_ctl dqsc_ctl 0 pwl(0 1)"]
    with pytest.raises(LaneError):
        strobe_front("0 0", "0 1", 64)


def test_vref_selects_are_one_hot_from_the_code():
    selects = vref_selects(78)
    assert [name for name, bit in selects.items() if bit] == ["fine14", "coarse4"]
    assert len(selects) == 24
    for code in (0, 15, 16, 127):
        chosen = [name for name, bit in vref_selects(code).items() if bit]
        assert chosen == [f"fine{code % 16}", f"coarse{code // 16}"]


@pytest.mark.parametrize("code", [-1, 128, 7.0, None])
def test_vref_selects_refuse_a_code_out_of_range(code):
    with pytest.raises(LaneError):
        vref_selects(code)
