import math
import os
import shutil
from pathlib import Path

import pytest

from lyspod import zqsearch
from lyspod.zqsearch import ZqSearchError, nearest_code, parse_rows, read_measures

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
LEVELS = [ROOT / "spice" / "drv_pod.sp", ROOT / "spice" / "odt_pu.sp"]
CODES = list(range(1, 64))


def ideal_table(unit_ohm):
    return [unit_ohm / code for code in CODES]


def sweep_log(rows):
    return "\n".join(["Circuit: zq", "Note: Simulation executed"] +
                     [f"zq_row {code} {a} {b} {c} {d}" for code, a, b, c, d in rows]) + "\n"


def full_rows():
    return [(code, 9600 / max(code, 0.001), 1920 / max(code, 0.001),
             9600 / max(code, 0.001), 2400 / max(code, 0.001)) for code in range(64)]


# NEAREST CODE

def test_ideal_segment_picks_code_40():
    assert nearest_code(CODES, ideal_table(9600), 240) == 40


def test_half_unit_resistance_picks_code_20():
    assert nearest_code(CODES, ideal_table(4800), 240) == 20


def test_unequal_candidates_lower_side_nearer():
    assert nearest_code([10, 11], [250.0, 235.0], 240) == 11


def test_unequal_candidates_upper_side_nearer():
    assert nearest_code([10, 11], [245.0, 230.0], 240) == 10


def test_table_order_does_not_matter():
    assert nearest_code([11, 10], [235.0, 250.0], 240) == 11
    assert nearest_code([11, 10], [230.0, 245.0], 240) == 10


def test_tie_takes_the_lower_code():
    assert nearest_code([10, 11], [250.0, 230.0], 240) == 10


def test_non_monotonic_table_raises():
    ohms = ideal_table(9600)
    ohms[30] = ohms[28]
    with pytest.raises(ZqSearchError, match="does not fall from code 30"):
        nearest_code(CODES, ohms, 240)


def test_short_table_raises():
    with pytest.raises(ZqSearchError, match="too short"):
        nearest_code([40], [240.0], 240)


def test_unequal_lengths_raise():
    with pytest.raises(ZqSearchError, match="63 codes against 62"):
        nearest_code(CODES, ideal_table(9600)[:-1], 240)


def test_repeated_code_raises():
    with pytest.raises(ZqSearchError, match="twice"):
        nearest_code([10, 10, 11], [250.0, 249.0, 230.0], 240)


def test_target_outside_table_raises():
    with pytest.raises(ZqSearchError, match="outside the table"):
        nearest_code(CODES, ideal_table(20000), 240)


def test_nan_resistance_raises():
    ohms = ideal_table(9600)
    ohms[5] = float("nan")
    with pytest.raises(ZqSearchError, match="code 6"):
        nearest_code(CODES, ohms, 240)


# SWEEP OUTPUT

def test_rows_are_read_by_code():
    rows = parse_rows(sweep_log(full_rows()))
    assert rows[40] == pytest.approx([240.0, 48.0, 240.0, 60.0])
    assert len(rows) == 64


def test_missing_rows_raise():
    with pytest.raises(ZqSearchError, match="lacks 1 of 64 codes"):
        parse_rows(sweep_log(full_rows()[:-1]))


def test_empty_output_raises():
    with pytest.raises(ZqSearchError, match="lacks 64 of 64"):
        parse_rows("Error: no such subcircuit\n")


def test_garbled_row_raises():
    log = sweep_log(full_rows()).replace("zq_row 40 240.0", "zq_row 40 2x40.0")
    with pytest.raises(ZqSearchError, match="garbled"):
        parse_rows(log)


def test_short_row_raises():
    log = sweep_log(full_rows()) + "zq_row 12 800\n"
    with pytest.raises(ZqSearchError, match="garbled"):
        parse_rows(log)


def test_negative_resistance_raises():
    rows = full_rows()
    rows[7] = (7, -1.0, 1.0, 1.0, 1.0)
    with pytest.raises(ZqSearchError, match="code 7"):
        parse_rows(sweep_log(rows))


def test_repeated_row_raises():
    log = sweep_log(full_rows()) + "zq_row 3 1 1 1 1\n"
    with pytest.raises(ZqSearchError, match="code 3 appears twice"):
        parse_rows(log)


# MEASURES

def test_measures_known_values():
    log = "gate_rise           =  1.313300e-11 targ=  1.4e-10 trig=  1.2e-10\nr05 = 240.5\n"
    assert read_measures(log, ["gate_rise", "r05"]) == {"gate_rise": 1.3133e-11, "r05": 240.5}


def test_failed_measure_raises():
    with pytest.raises(ZqSearchError, match="pad_fall reads 'failed'"):
        read_measures("pad_fall = failed\n", ["pad_fall"])


def test_missing_measure_raises():
    with pytest.raises(ZqSearchError, match="pad_rise missing"):
        read_measures("pad_fall = 1e-11\n", ["pad_fall", "pad_rise"])


# SEARCH

def evaluate_bit(deck, name, code):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    expression = line.split("v = {vdd} * ", 1)[1].replace("v(code)", repr(code))
    return eval(expression, {"floor": math.floor, "min": min, "max": max})


@pytest.mark.parametrize("code", [0, 1, 31, 32, 40, 63])
def test_swept_bits_hold_the_code(code):
    deck = zqsearch.sweep_deck("h.sp", "n.sp", [])
    assert [evaluate_bit(deck, f"bzq{k}", code) for k in range(6)] == [(code >> k) & 1 for k in range(6)]
    assert [evaluate_bit(deck, f"bzqn{k}", code) for k in range(6)] == [1 - ((code >> k) & 1) for k in range(6)]


def test_swept_bits_ramp_between_codes():
    deck = zqsearch.sweep_deck("h.sp", "n.sp", [])
    assert evaluate_bit(deck, "bzq5", 31.125) == 0
    assert evaluate_bit(deck, "bzq5", 31.5) == pytest.approx(0.5)
    assert evaluate_bit(deck, "bzq5", 31.875) == pytest.approx(1)
    assert evaluate_bit(deck, "bzq0", 31.875) == pytest.approx(0)


def test_fixed_code_sources():
    assert zqsearch.code_sources("vzq", "zq", 37)[0] == "vzq0 zq0 0 {vdd}"
    assert zqsearch.code_sources("vzq", "zq", 37)[1] == "vzq1 zq1 0 0"
    assert zqsearch.code_sources("vzqn", "zqn", 37, inverted=True)[0] == "vzqn0 zqn0 0 0"
    assert zqsearch.code_sources("vzqn", "zqn", 37, inverted=True)[1] == "vzqn1 zqn1 0 {vdd}"


def test_missing_level_raises(tmp_path):
    (tmp_path / "h.sp").write_text("* header\n")
    (tmp_path / "n.sp").write_text("* cells\n")
    with pytest.raises(ZqSearchError, match="no level file defines odt_pu"):
        zqsearch.search(tmp_path / "h.sp", tmp_path / "n.sp", LEVELS[:1], tmp_path)


def test_missing_header_raises(tmp_path):
    with pytest.raises(ZqSearchError, match="not found"):
        zqsearch.search(tmp_path / "h.sp", tmp_path / "n.sp", LEVELS, tmp_path)


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not PDK.is_dir(),
                                   reason="ngspice and the ASAP7 models are needed")


def typical_header(path):
    path.write_text(f".include {PDK}/models/ngspice/7nm_TT.pm\n.temp 25\n"
                    ".param vdd=0.7 rscale=1 cscale=1 lscale=1 wirescale=1\n")
    return path


@needs_ngspice
def test_failed_ngspice_run_raises(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(f".include {ROOT / 'spice' / 'drv_segment.sp'}\n")
    with pytest.raises(ZqSearchError, match="ngspice"):
        zqsearch.search(typical_header(tmp_path / "header.sp"), netlist, LEVELS, tmp_path)


@needs_ngspice
def test_ngspice_error_raises(tmp_path):
    with pytest.raises(ZqSearchError, match="ngspice"):
        zqsearch.run_ngspice("bad deck\nxnone a b nosuchcell\n.op\n.end\n", tmp_path, "bad")


@needs_ngspice
def test_typical_search(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(f".include {ROOT / 'spice' / 'drv_segment.sp'}\n"
                       f".include {ROOT / 'spice' / 'odt_segment.sp'}\n")
    result = zqsearch.search(typical_header(tmp_path / "header.sp"), netlist, LEVELS, tmp_path)
    assert 30 <= result["zqpd"] <= 50
    assert 30 <= result["zqpu"] <= 50
    assert result["drv_segment_ohm"] == pytest.approx(240, rel=0.015)
    assert result["driver_ohm"] == pytest.approx(48, rel=0.015)
    assert result["odt_ohm"] == pytest.approx(60, rel=0.015)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")
