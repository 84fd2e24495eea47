import importlib.util
from pathlib import Path

import pytest

from tests import synthetic_params

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FAKE = CASES / "fake_tb_slice.sh"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


@pytest.fixture
def params(tmp_path):
    return synthetic_params.write(tmp_path / "tt.txt", "tt")


def run(monkeypatch, tmp_path, params, output, code=0):
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / output))
    monkeypatch.setenv("FAKE_EXIT", str(code))
    return logic_bench.run_case(FAKE, tmp_path, "zq_tt", params, {"case": "zq"}, 101)


def test_case_passes(monkeypatch, tmp_path, params):
    assert run(monkeypatch, tmp_path, params, "logic_case_pass.txt") == ("zq_tt", 0, [])


def test_case_starts_every_flop_from_its_seed(monkeypatch, tmp_path, params):
    run(monkeypatch, tmp_path, params, "logic_case_pass.txt")
    command = (tmp_path / "zq_tt" / "case.log").read_text().splitlines()[0].split()
    assert "+verilator+rand+reset+2" in command
    assert "+verilator+seed+101" in command


def test_case_misses_listed(monkeypatch, tmp_path, params):
    name, failed, misses = run(monkeypatch, tmp_path, params, "logic_case_miss.txt")
    assert failed == 2
    assert misses == ["driver within 48 Ohm +-10 %", "zq_fail clear"]


@pytest.mark.parametrize("output, code", [("logic_case_cut.txt", 0), ("logic_case_pass.txt", 3)])
def test_case_that_cannot_finish_fails(monkeypatch, tmp_path, params, output, code):
    name, failed, misses = run(monkeypatch, tmp_path, params, output, code)
    assert failed == 1
    assert misses[0].startswith("run failed")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(Exception, match="no parameter file"):
        logic_bench.cases(tmp_path)


def test_gate_cases_with_skew_and_shift(tmp_path):
    for corner in logic_bench.CORNERS:
        synthetic_params.write(tmp_path / f"{corner}.txt", corner)
    listed = {name: knobs for name, _, knobs in logic_bench.cases(tmp_path)}
    for corner in logic_bench.CORNERS:
        assert listed[f"gate_skew_{corner}"]["tap_skew_ps"] == logic_bench.SKEW_PS
    shifts = sorted(knobs["strobe_extra_ps"] for name, knobs in listed.items() if name.startswith("gate_shift_"))
    assert shifts == [31, 62, 94]


def test_idle_entry_cases_on_tt(tmp_path):
    for corner in logic_bench.CORNERS:
        synthetic_params.write(tmp_path / f"{corner}.txt", corner)
    listed = {name: (params, knobs) for name, params, knobs in logic_bench.cases(tmp_path)}
    for name in logic_bench.IDLE_ENTRY_CASES:
        params, knobs = listed[name]
        assert params.name == "tt.txt"
        assert knobs == {"case": name, "quick_training": True}


def test_phase_cases_at_both_corners(tmp_path):
    for corner in logic_bench.CORNERS:
        synthetic_params.write(tmp_path / f"{corner}.txt", corner)
    listed = {name: (params, knobs) for name, params, knobs in logic_bench.cases(tmp_path)}
    for corner in ("ff_cold", "ss_cold"):
        shifts = sorted(knobs["tap_shift_ps"] for name, (params, knobs) in listed.items()
                        if name.startswith(f"phase_{corner}_") and "tap_shift_ps" in knobs)
        assert shifts == [-40, -20, 20, 40]
        params, knobs = listed[f"phase_{corner}_spread"]
        assert params.name == f"{corner}.txt"
        assert knobs["tap_spread_scale"] == 2


def test_existing_cases_keep_their_seeds(tmp_path):
    for corner in logic_bench.CORNERS:
        synthetic_params.write(tmp_path / f"{corner}.txt", corner)
    names = [name for name, _, _ in logic_bench.cases(tmp_path)]
    assert names.index("timeout") == 24
