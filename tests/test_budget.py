import re
from pathlib import Path

import numpy as np
import pytest

from budget import energy, pipeak
from budget.pipeak import BudgetError, Element, Point, Shape
from lyspod.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent


# SINGLE POLE

def test_rc_pole():
    bandwidth = pipeak.measure(pipeak.rc_response(1e3, 100e-15)).bandwidth
    assert bandwidth == pytest.approx(1 / (2 * np.pi * 1e3 * 100e-15), rel=0.005)


def test_rc_pole_by_nodal_analysis():
    elements = [Element("R1", "drain", pipeak.GROUND, 500.0), Element("C1", "drain", pipeak.GROUND, 200e-15)]
    shape = pipeak.measure(lambda frequency: pipeak.nodal(elements, frequency, sense="drain"))
    assert shape.bandwidth == pytest.approx(1 / (2 * np.pi * 500 * 200e-15), rel=0.005)
    assert shape.dip_db is None
    assert shape.peak_db == pytest.approx(0.0, abs=1e-3)


# REFERENCE NETWORK

def test_reference_enhancement():
    peaked = pipeak.measure(pipeak.ideal_pi())
    flat = pipeak.measure(pipeak.ideal_pi(short=True))
    assert peaked.bandwidth / flat.bandwidth == pytest.approx(3.31, abs=0.05)
    assert peaked.peak_db == pytest.approx(1.29, abs=0.05)
    assert peaked.peak_db - peaked.dip_db == pytest.approx(2.0, abs=0.1)


def test_shorted_reference_is_half_rd():
    flat = pipeak.measure(pipeak.ideal_pi(short=True))
    cd = pipeak.CD_DESIGN
    expected = 1 / (2 * np.pi * pipeak.RD / 2 * (cd + pipeak.REFERENCE_RATIO * cd))
    assert flat.bandwidth == pytest.approx(expected, rel=0.005)


def test_swapped_coils_change_the_response():
    # At Cg/Cd = 3 the swap moves the ratio by 0.02 only, so the peaking and a
    # second ratio carry the check.
    ld1, ls1, ld2 = pipeak.reference_coils(pipeak.RD, pipeak.CD_DESIGN)
    right = pipeak.measure(pipeak.ideal_pi(coils=(ld1, ls1, ld2)))
    swapped = pipeak.measure(pipeak.ideal_pi(coils=(ld2, ls1, ld1)))
    assert swapped.peak_db - right.peak_db > 3.0

    flat = pipeak.measure(pipeak.ideal_pi(ratio=4.0, short=True)).bandwidth
    right = pipeak.measure(pipeak.ideal_pi(ratio=4.0, coils=(ld1, ls1, ld2))).bandwidth / flat
    swapped = pipeak.measure(pipeak.ideal_pi(ratio=4.0, coils=(ld2, ls1, ld1))).bandwidth / flat
    assert swapped - right > 1.0


def test_nodal_analysis_matches_the_pi_equations():
    frequency = np.geomspace(1e8, 1e11, 50)
    rd, cd = pipeak.RD, pipeak.CD_DESIGN
    coils = pipeak.reference_coils(rd, cd)
    elements = pipeak.ideal_elements(rd, cd, 3 * cd, *coils)
    expected = pipeak.pi_transimpedance(frequency, rd, cd, 3 * cd, *coils)
    assert np.allclose(pipeak.nodal(elements, frequency), expected, rtol=1e-9)
    flat = pipeak.pi_transimpedance(frequency, rd, cd, 3 * cd, 0, 0, 0)
    assert np.allclose(pipeak.nodal(pipeak.shorted(elements), frequency), flat, rtol=1e-9)
    assert pipeak.nodal(elements, [0.0])[0] == pytest.approx(rd / 2)


# BUILT LOAD

def netlist_values(path):
    units = {"n": 1e-9, "f": 1e-15, "k": 1e3, "": 1.0}
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^([RLC]\w+)\s+(\w+)\s+(\w+)\s+\{([\d.]+)([nfk]?)\*\w+\}", line)
        if match:
            name, a, b, number, unit = match.groups()
            nodes = {pipeak.GROUND if node == "vdd" else node for node in (a, b)}
            values[name] = (nodes, float(number) * units[unit])
    return values


def test_built_load_follows_the_cell():
    cell = netlist_values(ROOT / "spice/rx_pipeak.sp")
    built = {element.name: ({element.a, element.b}, element.value)
             for element in pipeak.built_elements(1.0, 75e-15) if not element.name.endswith("_device")}
    assert set(cell) == set(built)
    for name, (nodes, number) in cell.items():
        assert built[name][0] == nodes, name
        assert built[name][1] == pytest.approx(number, rel=2e-3), name


def test_corner_scales_passives_only():
    tt = {element.name: element.value for element in pipeak.built_elements(1.0, 75e-15)}
    ss = {element.name: element.value for element in pipeak.built_elements(1.15, 75e-15)}
    assert ss["Rd1"] == pytest.approx(1.15 * tt["Rd1"])
    assert ss["Ld2"] == pytest.approx(1.15 * tt["Ld2"])
    assert ss["Ccoil2_near"] == pytest.approx(1.15 * tt["Ccoil2_near"])
    assert ss["Cg_device"] == tt["Cg_device"]
    assert ss["Cd_device"] == tt["Cd_device"]
    assert ss["Cwire_out"] == tt["Cwire_out"]


def test_built_ratio_and_device_cg():
    assert pipeak.drain_total(1.0) == pytest.approx(34.6e-15, abs=0.1e-15)
    assert pipeak.built_ratio() == pytest.approx(2.63, abs=0.01)
    for ratio in (2.2, 3.0):
        point = pipeak.built_point("tt", pipeak.device_cg(ratio))
        assert point.ratio_tt == pytest.approx(ratio)
        assert point.ratio == pytest.approx(ratio)
    ss = pipeak.built_point("ss", pipeak.device_cg(2.63))
    assert ss.ratio_tt == pytest.approx(2.63)
    assert ss.ratio < 2.63


def test_built_design_point():
    point = pipeak.built_point("ss", pipeak.device_cg(pipeak.built_ratio()))
    assert point.enhancement > 2.0
    assert point.peaked.dip_db > pipeak.HALF_POWER_DB


# WORST OF THE SWEEP

def fake_point(corner, enhancement, dip):
    return Point(corner, 2.6, 2.6, Shape(enhancement * 1e9, 0.5, dip), Shape(1e9, 0.0, None))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_either_order(order):
    points = [fake_point("tt", 3.1, -0.5), fake_point("ss", 2.4, -1.0), fake_point("ff", 2.9, None)][::order]
    assert pipeak.worst_ratio(points).corner == "ss"


@pytest.mark.parametrize("order", [1, -1])
def test_deepest_dip_either_order(order):
    points = [fake_point("tt", 3.1, -0.5), fake_point("ss", 2.4, -2.5), fake_point("ff", 2.9, None)][::order]
    assert pipeak.deepest_dip(points).corner == "ss"


def test_no_dip_anywhere():
    assert pipeak.deepest_dip([fake_point("tt", 3.0, None)]) is None


def test_empty_sweep_fails():
    with pytest.raises(BudgetError):
        pipeak.worst_ratio([])


# GARBLED INPUT

@pytest.mark.parametrize("rd, cd, cg", [(195, -35e-15, 90e-15), (0, 35e-15, 90e-15),
                                        (195, float("nan"), 90e-15), (195, 35e-15, "wide")])
def test_pi_rejects_bad_values(rd, cd, cg):
    with pytest.raises(BudgetError):
        pipeak.pi_transimpedance([1e9], rd, cd, cg, 1e-9, 1e-9, 1e-9)


@pytest.mark.parametrize("element", [Element("R1", "drain", "out", 0.0), Element("C1", "drain", "out", -1e-15),
                                     Element("L1", "drain", "out", float("nan")),
                                     Element("X1", "drain", "out", 1.0)])
def test_nodal_rejects_bad_elements(element):
    elements = [Element("R0", "drain", pipeak.GROUND, 100.0), Element("R2", "out", pipeak.GROUND, 100.0), element]
    with pytest.raises(BudgetError):
        pipeak.nodal(elements, [1e9])


def test_floating_node_fails():
    elements = [Element("R0", "drain", pipeak.GROUND, 100.0), Element("C1", "drain", "out", 1e-15)]
    with pytest.raises(BudgetError):
        pipeak.measure(pipeak.network_response(elements))


def test_no_crossing_fails():
    with pytest.raises(BudgetError):
        pipeak.measure(pipeak.rc_response(1e3, 1e-6))
    with pytest.raises(BudgetError):
        pipeak.measure(pipeak.rc_response(1.0, 1e-18))


def test_ratio_below_coils_fails():
    with pytest.raises(BudgetError):
        pipeak.device_cg(0.3)


# ENERGY

def test_termination_all_low():
    assert energy.termination(0.7, 108, 1e-9) == pytest.approx(4.537e-12, rel=1e-3)


def test_termination_half_low():
    assert energy.termination(0.7, 108, 1e-9, 0.5) == pytest.approx(4.537e-12 / 2, rel=1e-3)


def test_line_charge_known_case():
    assert energy.line_charge(0.7, 1e-12, 0.4, 1, odt=60, pull=60) == pytest.approx(0.14e-12)


def test_switching_known_case():
    assert energy.switching(10e-15, 0.7, 64) == pytest.approx(10e-15 * 0.49 * 64)


@pytest.mark.parametrize("arguments", [(0.7, 0.0, 1e-9), (0.7, 108, -1e-9), (float("nan"), 108, 1e-9),
                                       (0.7, 108, 1e-9, 1.5), (0.7, None, 1e-9)])
def test_termination_rejects_bad_values(arguments):
    with pytest.raises(BudgetError):
        energy.termination(*arguments)


def test_lane_rule_on_the_measured_split():
    measured = {supply: picojoules * 1e-12 for supply, picojoules in energy.MEASURED.items()}
    assert energy.lane_per_bit(measured) * 1e12 == pytest.approx(energy.MEASURED_PER_BIT, rel=1e-3)


def test_lane_rule_known_case():
    supplies = {"vdd_tx": 1e-12, "vdd_rx": 3e-12, "vdd_stb": 8e-12, "vdd_ref": 8e-12, "vdd_agg": 1.0}
    assert energy.lane_per_bit(supplies, bits=2) == pytest.approx(3e-12)


def test_lane_rule_needs_every_counted_supply():
    with pytest.raises(BudgetError):
        energy.lane_per_bit({"vdd_tx": 1e-12, "vdd_rx": 1e-12, "vdd_stb": 1e-12})
    with pytest.raises(MeasureError):
        energy.lane_per_bit({"vdd_tx": 1e-12, "vdd_rx": float("nan"), "vdd_stb": 1e-12, "vdd_ref": 1e-12})


def test_block_on_unknown_supply_fails():
    with pytest.raises(BudgetError):
        energy.by_supply([energy.Block("stray", "vdd_io", 1e-12)])
    with pytest.raises(BudgetError):
        energy.by_supply([energy.Block("negative", "vdd_rx", -1e-12)])


def test_budget_lands_near_the_lane():
    per_bit = energy.lane_per_bit(energy.by_supply(energy.blocks())) * 1e12
    assert 0.4 < per_bit < 0.8


# PLOT

def test_plot_writes_a_png(tmp_path):
    from budget.__main__ import plot
    path = tmp_path / "plots" / "pipeak_budget.png"
    plot(path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
