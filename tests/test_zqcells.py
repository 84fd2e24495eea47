import math
import os
import random
import shutil
from pathlib import Path

import pytest

from lyspod import zqcells
from lyspod.env import Corner
from lyspod.zqsearch import ZqSearchError

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
CODES = list(range(64))


def table_rows():
    # drv_pod 1920/code, odt_pu 2400/code, replica segments 9600/code and 9800/code
    return [(code, 1920 / max(code, 0.001), 2400 / max(code, 0.001),
             9600 / max(code, 0.001), 9800 / max(code, 0.001)) for code in CODES]


def table_log(rows):
    return "\n".join(["Circuit: zq", *[f"zq_table {' '.join(str(value) for value in row)}"
                                        for row in rows], "Note: done"]) + "\n"


def replica_log(rows):
    return "\n".join(f"zq_replica {' '.join(str(value) for value in row)}" for row in rows) + "\n"


def decision_log(side, trip, vdd=0.7, order=None):
    """Bisection lines as the deck prints them, for a comparator that trips at `trip`."""
    low, high = -zqcells.CMP_SPAN, zqcells.CMP_SPAN
    lines = []
    for step in range(zqcells.CMP_STEPS):
        vin = low if step == 0 else high if step == 1 else (low + high) / 2
        decided = vin > trip
        lines.append(f"zqcmp_decision {side} {vin:.7g} {1.0 if decided else 1.4e-6}")
        if step > 1:
            if decided:
                high = vin
            else:
                low = vin
    if order is not None:
        lines = [lines[index] for index in order]
    return "\n".join(lines) + "\n"


def impedance_log(points):
    return "\n".join(f"zq_imp {x / 100:.2f} {48 * (1 + 0.1 * (x / 100 - 0.5))} "
                     f"{60 * (1 - 0.2 * (x / 100 - 0.5))}" for x in points) + "\n"


# TABLES

def test_tables_known_values():
    tables = zqcells.parse_tables(table_log(table_rows()))
    assert tables["rpd"][40] == pytest.approx(48.0)
    assert tables["rpu"][40] == pytest.approx(60.0)
    assert tables["rrep_pu"][40] == pytest.approx(240.0)
    assert tables["rrep_pd"][40] == pytest.approx(245.0)
    assert tables["rpd"][20] == pytest.approx(96.0)


def test_tables_any_row_order():
    rows = table_rows()
    assert zqcells.parse_tables(table_log(rows[::-1])) == zqcells.parse_tables(table_log(rows))


def test_tables_missing_code_raises():
    rows = table_rows()
    del rows[33]
    with pytest.raises(ZqSearchError, match="lacks 1 of 64 codes .first: 33"):
        zqcells.parse_tables(table_log(rows))


def test_tables_empty_log_raises():
    with pytest.raises(ZqSearchError, match="lacks 64 of 64"):
        zqcells.parse_tables("Error: unknown subckt: xpd\n")


def test_tables_garbled_row_raises():
    log = table_log(table_rows()).replace("zq_table 40 48.0", "zq_table 40 4x8.0")
    with pytest.raises(ZqSearchError, match="garbled"):
        zqcells.parse_tables(log)


def test_tables_short_row_raises():
    with pytest.raises(ZqSearchError, match="garbled"):
        zqcells.parse_tables(table_log(table_rows()) + "zq_table 12 160 200\n")


def test_tables_repeated_code_raises():
    with pytest.raises(ZqSearchError, match="code 3 appears twice"):
        zqcells.parse_tables(table_log(table_rows()) + "zq_table 3 1 1 1 1\n")


def test_tables_off_grid_code_raises():
    with pytest.raises(ZqSearchError, match="not a whole code"):
        zqcells.parse_tables(table_log(table_rows()) + "zq_table 3.5 1 1 1 1\n")


def test_tables_negative_resistance_raises():
    rows = table_rows()
    rows[7] = (7, 274.0, -342.0, 1371.0, 1400.0)
    with pytest.raises(ZqSearchError, match="code 7"):
        zqcells.parse_tables(table_log(rows))


def test_tables_nan_raises():
    rows = table_rows()
    rows[9] = (9, float("nan"), 266.0, 1066.0, 1088.0)
    with pytest.raises(ZqSearchError, match="not finite"):
        zqcells.parse_tables(table_log(rows))


# REPLICA CHECK

def replica_tables():
    return zqcells.parse_tables(table_log(table_rows()))


def replica_rows(scale=1.0, references=(0.3496, 0.3496)):
    return [(code, 9600 / code * scale, 9800 / code, *references) for code in zqcells.CHECK_CODES]


def test_replica_gives_the_reference():
    assert zqcells.parse_replica(replica_log(replica_rows()), replica_tables()) == pytest.approx(0.3496)


def test_replica_reference_is_the_mean():
    rows = replica_rows(references=(0.34955, 0.34965))
    assert zqcells.parse_replica(replica_log(rows), replica_tables()) == pytest.approx(0.3496)


def test_replica_mismatch_raises():
    with pytest.raises(ZqSearchError, match="rrep_pu table"):
        zqcells.parse_replica(replica_log(replica_rows(scale=1.01)), replica_tables())


def test_replica_missing_code_raises():
    with pytest.raises(ZqSearchError, match="lacks code"):
        zqcells.parse_replica(replica_log(replica_rows()[1:]), replica_tables())


def test_replica_reference_spread_raises():
    rows = replica_rows(references=(0.3490, 0.3500))
    with pytest.raises(ZqSearchError, match="reference moves"):
        zqcells.parse_replica(replica_log(rows), replica_tables())


# COMPARATOR TRIP

@pytest.mark.parametrize("trip", [0.0151, -0.0151, 0.0003, -0.0297])
def test_trip_known_answer(trip):
    found = zqcells.parse_trip(decision_log(0, trip), 0)
    assert found == pytest.approx(trip, abs=zqcells.CMP_RESOLUTION / 2)


def test_trip_sides_are_kept_apart():
    log = decision_log(0, -0.0151) + decision_log(1, 0.0154)
    assert zqcells.parse_trip(log, 0) == pytest.approx(-0.0151, abs=2e-4)
    assert zqcells.parse_trip(log, 1) == pytest.approx(0.0154, abs=2e-4)


def test_trip_line_order_does_not_matter():
    order = list(range(zqcells.CMP_STEPS))
    random.Random(7).shuffle(order)
    assert zqcells.parse_trip(decision_log(1, 0.012, order=order), 1) == \
        zqcells.parse_trip(decision_log(1, 0.012), 1)


def test_trip_outside_span_raises():
    with pytest.raises(ZqSearchError, match="outside"):
        zqcells.parse_trip(decision_log(0, 0.05), 0)


def test_trip_non_monotonic_raises():
    low = f"zqcmp_decision 0 {-zqcells.CMP_SPAN:.7g}"
    log = decision_log(0, 0.01).replace(f"{low} 1.4e-06", f"{low} 1.0")
    with pytest.raises(ZqSearchError, match="not monotonic"):
        zqcells.parse_trip(log, 0)


def test_trip_undecided_output_raises():
    high = f"zqcmp_decision 0 {zqcells.CMP_SPAN:.7g}"
    log = decision_log(0, 0.01).replace(f"{high} 1.0", f"{high} 0.5")
    with pytest.raises(ZqSearchError, match="undecided"):
        zqcells.parse_trip(log, 0)


def test_trip_missing_decision_raises():
    log = "".join(decision_log(0, 0.01).splitlines(keepends=True)[:-1])
    with pytest.raises(ZqSearchError, match=f"{zqcells.CMP_STEPS - 1} decisions"):
        zqcells.parse_trip(log, 0)


def test_trip_garbled_line_raises():
    high = f"zqcmp_decision 0 {zqcells.CMP_SPAN:.7g}"
    log = decision_log(0, 0.01).replace(f"{high} 1.0", f"{high} 1.0e")
    with pytest.raises(ZqSearchError, match="garbled"):
        zqcells.parse_trip(log, 0)


def test_trip_empty_log_raises():
    with pytest.raises(ZqSearchError, match="0 decisions"):
        zqcells.parse_trip("tran simulation(s) aborted\n", 0)


# IMPEDANCE

def test_impedance_known_values():
    result = zqcells.parse_impedance(impedance_log(range(20, 81)))
    assert result["driver_ohm"] == pytest.approx(48.0)
    assert result["driver_ohm_min"] == pytest.approx(48 * 0.97)
    assert result["driver_ohm_max"] == pytest.approx(48 * 1.03)
    assert result["odt_ohm"] == pytest.approx(60.0)
    assert result["odt_ohm_min"] == pytest.approx(60 * 0.94)
    assert result["odt_ohm_max"] == pytest.approx(60 * 1.06)


def test_impedance_any_row_order():
    assert zqcells.parse_impedance(impedance_log(range(80, 19, -1))) == \
        zqcells.parse_impedance(impedance_log(range(20, 81)))


def test_impedance_missing_point_raises():
    points = [x for x in range(20, 81) if x != 50]
    with pytest.raises(ZqSearchError, match="lacks 1 of 61 points .first at 0.5"):
        zqcells.parse_impedance(impedance_log(points))


def test_impedance_garbled_raises():
    log = impedance_log(range(20, 81)).replace("zq_imp 0.30", "zq_imp 0.3O")
    with pytest.raises(ZqSearchError, match="garbled"):
        zqcells.parse_impedance(log)


def test_impedance_empty_raises():
    with pytest.raises(ZqSearchError, match="lacks 61 of 61"):
        zqcells.parse_impedance("")


def test_impedance_code_out_of_range_raises(tmp_path):
    with pytest.raises(ZqSearchError, match="zqpu = 64"):
        zqcells.measure_impedance(None, tmp_path, 40, 64)


# PARAMETER FILE

def offsets():
    return {"offset_swap0": -0.0151, "offset_swap1": 0.0154}


def corner_for(folder, header="header.sp", netlist="cells.sp"):
    return Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 1.0, 1.0, folder, folder / header, folder / netlist)


def test_items_keys_and_benches():
    tables = replica_tables()
    tables["zq_vmid"] = 0.3496
    items = zqcells.parameter_items(tables, offsets())
    assert len(items) == 4 * 64 + 4 + 2
    assert items["n_rrep_pd"] == (64, zqcells.TABLE_BENCH)
    assert items["rpd_40"] == (pytest.approx(48.0), zqcells.TABLE_BENCH)
    assert items["rrep_pd_40"][0] == pytest.approx(245.0)
    assert items["zq_vmid"] == (0.3496, zqcells.REPLICA_BENCH)
    assert items["zqcmp_offset"] == (-0.0151, zqcells.CMP_BENCH)


def test_items_short_table_raises():
    tables = replica_tables()
    tables["zq_vmid"] = 0.3496
    tables["rpu"] = tables["rpu"][:63]
    with pytest.raises(ZqSearchError, match="rpu has 63 codes"):
        zqcells.parameter_items(tables, offsets())


def test_items_nan_raises():
    tables = replica_tables()
    tables["zq_vmid"] = math.nan
    with pytest.raises(ZqSearchError, match="zq_vmid"):
        zqcells.parameter_items(tables, offsets())


def test_parameter_file_lines(tmp_path):
    tables = replica_tables()
    tables["zq_vmid"] = 0.3496
    path = zqcells.write_parameters(tmp_path / "p.txt", corner_for(tmp_path),
                                    zqcells.parameter_items(tables, offsets()), "lyspod/zqcells.py")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# lyspodslice model parameters")
    assert lines[1] == "corner tt"
    values = {line.split()[0]: line.split()[1:] for line in lines[2:]}
    assert values["n_rpd"] == ["64", "zq_tables"]
    assert float(values["rpu_40"][0]) == pytest.approx(60.0)
    assert float(values["zqcmp_offset"][0]) == pytest.approx(-0.0151)
    assert all(len(fields) == 2 for fields in values.values())


# DECKS

def test_cells_missing_from_netlist_raise(tmp_path):
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "cells.sp").write_text(".subckt drv_segment a\n.ends\n.subckt odt_segment a\n.ends\n")
    with pytest.raises(ZqSearchError, match="lacks zq_cmp, zq_replica"):
        zqcells.measure_tables(corner_for(tmp_path), tmp_path)


def test_missing_header_raises(tmp_path):
    with pytest.raises(ZqSearchError, match="not found"):
        zqcells.measure_comparator(corner_for(tmp_path), tmp_path)


def evaluate_bit(deck, name, code):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    expression = line.split("v = {vdd} * ", 1)[1].replace("v(code)", repr(code))
    return eval(expression, {"floor": math.floor, "min": min, "max": max})


@pytest.mark.parametrize("code", [0, 1, 31, 32, 40, 63])
def test_swept_bits_hold_the_code(code):
    deck = zqcells.table_deck("h.sp", "n.sp")
    assert [evaluate_bit(deck, f"bzq{k}", code) for k in range(6)] == [(code >> k) & 1 for k in range(6)]
    assert [evaluate_bit(deck, f"bzqn{k}", code) for k in range(6)] == [1 - ((code >> k) & 1) for k in range(6)]


def test_swept_bits_ramp_between_codes():
    deck = zqcells.table_deck("h.sp", "n.sp")
    assert evaluate_bit(deck, "bzq5", 31.125) == 0
    assert evaluate_bit(deck, "bzq5", 31.5) == pytest.approx(0.5)
    assert evaluate_bit(deck, "bzq5", 31.875) == pytest.approx(1)
    assert evaluate_bit(deck, "bzq0", 31.875) == pytest.approx(0)


# ON TRANSISTORS

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not PDK.is_dir(),
                                   reason="ngspice and the ASAP7 models are needed")


def typical_corner(folder):
    (folder / "header.sp").write_text(f".include {PDK}/models/ngspice/7nm_TT.pm\n.temp 25\n"
                                      ".param vdd=0.7 rscale=1 cscale=1 lscale=1 wirescale=1\n")
    (folder / "cells.sp").write_text("".join((ROOT / "spice" / f"{name}.sp").read_text()
                                             for name in zqcells.CELLS))
    return corner_for(folder)


@needs_ngspice
def test_typical_impedance(tmp_path):
    result = zqcells.measure_impedance(typical_corner(tmp_path), tmp_path, 40, 40)
    assert result["driver_ohm"] == pytest.approx(48.0, rel=0.01)
    assert result["odt_ohm"] == pytest.approx(60.0, rel=0.01)
    assert result["driver_ohm_min"] < result["driver_ohm"] < result["driver_ohm_max"]


@needs_ngspice
def test_typical_comparator_offset_sign(tmp_path):
    # positive delvtrand on the side-a device moves the swap 0 trip down by about 15 mV
    result = zqcells.measure_comparator(typical_corner(tmp_path), tmp_path, dvt=15e-3)
    assert result["offset_swap0"] == pytest.approx(-0.015, abs=0.002)
    assert result["offset_swap1"] == pytest.approx(0.015, abs=0.002)
