import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lyspod import offsetbench, offsetcells
from lyspod.offsetcells import OffsetError
from tests import synthetic_params

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
offset_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_bench)

CELLS = """* two cells
.subckt pair inp inn out vdd vss
Ninp out inp tail vss nmos_lvt l=20n nfin=4 ; input
Ninn vdd inn tail vss nmos_lvt l=20n nfin=4
Nload out out vdd vdd pmos_lvt l=20n nfin=1
Rtail tail vss 1k
.ends pair
.subckt top a b y vdd vss
Xp a b y vdd vss pair
Nbuf y y vss vss nmos_lvt l=20n nfin=16
.ends top
"""


# NETLIST VARIANTS

def test_devices_and_fins():
    assert offsetcells.devices(CELLS, "pair") == [("Ninp", "nmos_lvt", 4), ("Ninn", "nmos_lvt", 4),
                                                  ("Nload", "pmos_lvt", 1)]


def test_variant_adds_delvtrand_and_renames():
    text = offsetcells.variant(CELLS, "pair", "pair_a", {"Ninp": -15e-3})
    lines = text.splitlines()
    assert lines[0] == ".subckt pair_a inp inn out vdd vss"
    assert lines[1] == "Ninp out inp tail vss nmos_lvt l=20n nfin=4 delvtrand=-1.500000e-02"
    assert "delvtrand" not in lines[2]
    top = offsetcells.variant(CELLS, "top", "top_a", {"Nbuf": 2e-3}, {"pair": "pair_a"})
    assert "Xp a b y vdd vss pair_a" in top.splitlines()
    assert "delvtrand=2.000000e-03" in top


def test_variant_fails_on_missing_or_doubled():
    with pytest.raises(OffsetError, match="no device Nmissing"):
        offsetcells.variant(CELLS, "pair", "pair_a", {"Nmissing": 1e-3})
    with pytest.raises(OffsetError, match="already carries"):
        offsetcells.variant(CELLS.replace("nfin=4 ; input", "nfin=4 delvtrand=1m"), "pair", "p", {"Ninp": 1e-3})
    with pytest.raises(OffsetError, match="defined 2 times"):
        offsetcells.subckt_lines(CELLS + CELLS, "pair")
    with pytest.raises(OffsetError, match="defined 0 times"):
        offsetcells.subckt_lines(CELLS, "absent")
    with pytest.raises(OffsetError, match="no .ends"):
        offsetcells.subckt_lines(CELLS.replace(".ends top", ""), "top")


def test_receiver_variant_of_the_real_cells():
    cells = "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in ("rx_bias", "rx_preamp", "rx_sampler"))
    front = (ROOT / "spice" / "rx_front.sp").read_text()
    text = offsetcells.receiver_variant(cells, front, "t", offsetcells.pair_shifts(1, -1, 1))
    assert "Xpreamp pad vref cal en ibias drainp drainn vdd vss rx_preamp_t" in text
    assert "Xbias iref en ibias vdd vss rx_bias_t" in text
    assert text.count("delvtrand") == 3
    even = offsetcells.subckt_lines(text, "rx_sampler_t_even")
    assert any(line.startswith("Ninp ") and line.endswith("delvtrand=-1.500000e-02") for line in even)


# OFFSET SETS

def test_pair_shifts_signs():
    shifts = offsetcells.pair_shifts(1, -1, 1)
    assert shifts == {("rx_preamp", "Ninp"): 15e-3, ("rx_sampler_even", "Ninp"): -15e-3,
                      ("rx_sampler_odd", "Ninp"): 15e-3}
    with pytest.raises(OffsetError):
        offsetcells.pair_shifts(1, 0, 1)


def test_sigma_gives_15_mv_on_both_input_pairs():
    # 3 sigma of the difference of two devices
    pair = lambda sigma: 3 * math.sqrt(2) * sigma
    assert pair(offsetcells.device_sigma("rx_sampler_even", "Ninp", 4)) == pytest.approx(15e-3)
    assert pair(offsetcells.device_sigma("rx_preamp", "Ninn", 1750)) == pytest.approx(15e-3)
    assert offsetcells.device_sigma("rx_sampler_odd", "Nlatp", 1) == pytest.approx(2 * offsetcells.PAIR_SIGMA)
    assert offsetcells.device_sigma("rx_preamp", "Ntailp", 300) == pytest.approx(
        offsetcells.PAIR_SIGMA * math.sqrt(4 / 300))


def table():
    one = [("Na", "nmos_lvt", 1), ("Nb", "pmos_lvt", 16)]
    return {cell: one for cell in offsetcells.MISMATCH_CELLS}


def test_mismatch_draws_are_seeded_and_scaled():
    first = offsetcells.mismatch_shifts(3, table())
    assert first == offsetcells.mismatch_shifts(3, table())
    assert first != offsetcells.mismatch_shifts(4, table())
    samples = [offsetcells.mismatch_shifts(seed, table()) for seed in range(400)]
    wide = np.std([sample[("rx_bias", "Na")] for sample in samples])
    narrow = np.std([sample[("rx_bias", "Nb")] for sample in samples])
    assert wide == pytest.approx(offsetcells.SIGMA_FIN, rel=0.15)
    assert wide / narrow == pytest.approx(4, rel=0.2)


def test_mismatch_needs_every_cell():
    partial = table()
    del partial["rx_front"]
    with pytest.raises(OffsetError, match="rx_front"):
        offsetcells.mismatch_shifts(1, partial)


# MEASUREMENTS

def test_crossing_of_a_known_line():
    x = np.linspace(-0.05, 0.05, 201)
    y = 2.3 * (x - 4e-3)
    assert offsetcells.crossing(x, y, 0.01) == pytest.approx(4e-3 + 0.01 / 2.3, abs=1e-9)


@pytest.mark.parametrize("y", [np.linspace(-1, -0.5, 11), np.linspace(1, -1, 11),
                               np.array([-1, 1, -1, 1, 1, 1, 1, 1, 1, 1, 1.0]),
                               np.array([-1, np.nan, 0, 1, 1, 1, 1, 1, 1, 1, 1])])
def test_crossing_fails_on_bad_sweeps(y):
    with pytest.raises(OffsetError):
        offsetcells.crossing(np.linspace(0, 1, 11), y, 0.0)


def test_crossing_needs_a_rising_input():
    with pytest.raises(OffsetError, match="does not rise"):
        offsetcells.crossing([0, 0.2, 0.1, 0.3], [-1, 0, 1, 2], 0.5)


def test_pad_referred_of_a_linear_transfer():
    dc_x = np.linspace(-0.25, 0.25, 101)
    dc_y = 2 * dc_x
    # output 20 mV is input 10 mV, so the pad sits 10 mV above Vref less the offset
    assert offsetcells.pad_referred(dc_x, dc_y, 0.02, 0.5, 0.015) == pytest.approx(0.495)
    assert offsetcells.pad_referred(dc_x, dc_y, -0.02, 0.5, -0.015) == pytest.approx(0.505)


def linear_scan(top, bottom, gain=2.0, threshold=0.03):
    """An eye that closes on the ones at pad shift `top` and on the zeros at `bottom`."""
    shifts = np.linspace(-0.2, 0.2, 101)
    ones = threshold + gain * (shifts - top)
    zeros = threshold + gain * (shifts - bottom)
    return shifts, ones, zeros, threshold


def test_scan_centre_of_a_known_eye():
    shifts, ones, zeros, threshold = linear_scan(-0.127, 0.131)
    centre, height = offsetcells.scan_centre(shifts, ones, zeros, threshold, 0.515)
    # the threshold sits 2 mV above the eye bottom's distance, so the centre is 2 mV below it
    assert centre == pytest.approx(0.515 - 0.002, abs=1e-9)
    assert height == pytest.approx(0.258, abs=1e-9)
    shifts, ones, zeros, threshold = linear_scan(-0.131, 0.127)
    centre, _ = offsetcells.scan_centre(shifts, ones, zeros, threshold, 0.515)
    assert centre == pytest.approx(0.517, abs=1e-9)


def test_eye_edge_takes_the_nearest_closure():
    shifts = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    margin = np.array([0.05, -0.01, 0.03, 0.01, -0.03])
    assert offsetcells.eye_edge(shifts, margin, -1) == pytest.approx(-0.1 * 0.03 / 0.04)
    assert offsetcells.eye_edge(shifts, margin, 1) == pytest.approx(0.1 + 0.1 * 0.01 / 0.04)


@pytest.mark.parametrize("shifts, margin, message", [
    ([-0.1, 0.0, 0.1], [0.1, -0.01, 0.1], "closed at zero"),
    ([-0.1, 0.05, 0.1], [0.1, 0.1, 0.1], "does not hold zero"),
    ([-0.1, 0.0, 0.1], [0.1, 0.1, 0.1], "does not close"),
    ([-0.1, 0.0, 0.1], [0.1, np.nan, 0.1], "finite"),
    ([0.1, 0.0, -0.1], [0.1, 0.1, -0.1], "rising"),
])
def test_eye_edge_fails_on_bad_scans(shifts, margin, message):
    with pytest.raises(OffsetError, match=message):
        offsetcells.eye_edge(shifts, margin, 1)


def test_worst_case_in_both_orders():
    assert offsetcells.worst_case({"ppp": 3e-3, "nnn": 5e-3}) == ("nnn", 5e-3)
    assert offsetcells.worst_case({"nnn": 5e-3, "ppp": 3e-3}) == ("nnn", 5e-3)
    assert offsetcells.worst_case({"seed2": 7e-3, "seed1": 2e-3}) == ("seed2", 7e-3)
    assert offsetcells.worst_case({"seed1": 2e-3, "seed2": 7e-3}) == ("seed2", 7e-3)
    for bad in ({}, {"a": math.nan}, {"a": -1e-3}, {"a": None}):
        with pytest.raises(OffsetError):
            offsetcells.worst_case(bad)


def test_spread():
    mean, deviation, largest = offsetcells.spread([1e-3, 3e-3, 5e-3])
    assert (mean, deviation, largest) == pytest.approx((3e-3, 2e-3, 5e-3))
    with pytest.raises(OffsetError):
        offsetcells.spread([1e-3])


# BENCH PIECES

def test_sign_combinations_put_the_same_way_case_on_dq7():
    receivers = offset_bench.sign_receivers()
    assert sorted(receiver.dq for receiver in receivers) == list(range(8))
    assert len({receiver.name for receiver in receivers}) == 8
    last = next(receiver for receiver in receivers if receiver.dq == 7)
    assert last.name == "ppp"
    assert all(value == 15e-3 for value in last.shifts.values())


def receivers_for_training():
    first = offsetbench.Receiver(name="a", dq=2, shifts={}, pre_offset=15e-3,
                                 samp_offset={"even": -15e-3, "odd": 14.5e-3})
    second = offsetbench.Receiver(name="b", dq=7, shifts={}, pre_offset=-1e-3,
                                  samp_offset={"even": 0.0, "odd": 2e-3})
    return [first, second]


def test_knobs_per_dq():
    found = offsetbench.knobs(receivers_for_training())
    assert found["pre_offset_dq2_mv"] == "15.0000"
    assert found["samp_offset_odd_dq2_mv"] == "14.5000"
    assert found["samp_offset_even_dq7_mv"] == "0.0000"
    twice = receivers_for_training()
    twice[1].dq = 2
    with pytest.raises(OffsetError, match="distinct"):
        offsetbench.knobs(twice)


def training_log(flags=None, drop=None, steps=5):
    lines = ["zqpd = 40", "zqpu = 41", "gate_open = 3", "rx_latency = 8", "train_time_us = 135.5",
             f"scan_steps = {steps}"]
    for k in range(8):
        lines += [f"latency_dq{k} = 9", f"vref_dq{k} = {70 + k}", f"delay_dq{k} = 40", f"trim_even_dq{k} = {90 + k}",
                  f"trim_odd_dq{k} = {30 + k}"]
    for name in ("zq_fail", "train_fail", "gate_fail", "read_fail", "timed_out", "rx_lost", "trim_rail"):
        lines.append(f"{name} = {(flags or {}).get(name, 0)}")
    for shift in np.linspace(-200, 200, steps):
        for k in range(8):
            for odd in (0, 1):
                lines.append(f"eye_scan {k} {odd} {shift:.4f} {200 + shift:.5f} {-190 + shift:.5f} "
                             f"{33.75 + odd:.5f} 640")
    return "\n".join(line for line in lines if not drop or not line.startswith(drop)) + "\n"


def test_read_training():
    receivers = receivers_for_training()
    assert offsetbench.read_training(training_log(), receivers) == pytest.approx(135.5)
    assert receivers[0].codes == {"zqpu": 41, "vref": 72, "trim_even": 92, "trim_odd": 32}
    assert receivers[1].codes["vref"] == 77
    shifts, ones, zeros, threshold = receivers[1].eye["odd"]
    assert shifts == pytest.approx([-0.2, -0.1, 0.0, 0.1, 0.2])
    assert ones == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4])
    assert zeros == pytest.approx([-0.39, -0.29, -0.19, -0.09, 0.01])
    assert threshold == pytest.approx(0.03475)


def test_read_training_fails_on_flags_and_gaps():
    with pytest.raises(OffsetError, match="trim_rail"):
        offsetbench.read_training(training_log(flags={"trim_rail": 4}), receivers_for_training())
    with pytest.raises(Exception, match="scan_steps"):
        offsetbench.read_training(training_log(drop="scan_steps"), receivers_for_training())
    with pytest.raises(OffsetError, match="lacks samplers"):
        offsetbench.read_training(training_log(drop="eye_scan 7 1"), receivers_for_training())
    with pytest.raises(OffsetError, match="steps"):
        offsetbench.read_training(training_log().replace("scan_steps = 5", "scan_steps = 6"),
                                  receivers_for_training())
    with pytest.raises(OffsetError, match="garbled"):
        offsetbench.read_training(training_log().replace("eye_scan 3 0 0.0000 200.00000", "eye_scan 3 0 0.0000 x"),
                                  receivers_for_training())
    with pytest.raises(Exception, match="not a number"):
        offsetbench.read_training(training_log().replace("vref_dq2 = 72", "vref_dq2 = x"), receivers_for_training())


def test_corner_model_reads_a_parameter_file(tmp_path):
    # the synthetic transfer lowered by 20 mV crosses zero where 0.55 tanh(3.6 x / 0.55) = 0.02
    lowered = {key: value - 0.02 for key, value in synthetic_params.items("ss_hot") if key.startswith("pre_dc_y_")}
    path = synthetic_params.write(tmp_path / "model_params.txt", "ss_hot", change=lowered)
    model = offsetbench.CornerModel(path, "ss_hot")
    assert model.zero == pytest.approx(0.55 / 3.6 * math.atanh(0.02 / 0.55), abs=2e-5)
    assert model.shift(64) == pytest.approx(0.0, abs=1e-12)
    assert model.shift(96) == pytest.approx(1.45e-3 * 32 * 1.0075)
    assert model.shift(32) == pytest.approx(-1.45e-3 * 32 * 1.0075)
    assert model.taps[127] == pytest.approx(0.665)
    with pytest.raises(Exception, match="corner"):
        offsetbench.CornerModel(path, "tt")
    with pytest.raises(Exception, match="no parameter file"):
        offsetbench.CornerModel(tmp_path / "absent.txt", "ss_hot")


def test_sign_label_names_each_pair_in_order():
    from lyspod.offsetcells import OffsetError, sign_label
    assert sign_label((1, -1, 1)) == "pnp"
    assert sign_label((-1, 1, 1)) == "npp"
    with pytest.raises(OffsetError):
        sign_label((1, 0, 1))
