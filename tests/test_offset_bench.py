import importlib.util
import re
import sys
from pathlib import Path

import pytest

from lyspod import env, offsetcells, paramfile
from tests import synthetic_params

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("offset_bench_run", ROOT / "benches" / "offset.py")
offset_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_bench)


def corner_at(name, folder):
    return env.Corner(name=name, process=name[:2], vdd=0.7, temp=25.0, rscale=1.0, cscale=1.0, lscale=1.0,
                      wirescale=1.0, folder=Path(folder), header=Path(folder) / "header.spice",
                      netlist=Path(folder) / "cells.spice")


def fake_characterise(monkeypatch, made, calls):
    def characterise(corner, draft=None, drift=True):
        calls.append((corner.name, drift))
        return made
    monkeypatch.setattr(offset_bench.characterise, "characterise", characterise)


# OWN PARAMETERS

def test_own_parameters_come_from_the_runs_characterisation(tmp_path, monkeypatch):
    made = synthetic_params.write(tmp_path / "model_params.txt", "ss_hot")
    calls = []
    fake_characterise(monkeypatch, made, calls)
    assert offset_bench.own_parameters(corner_at("ss_hot", tmp_path)) == made
    assert calls == [("ss_hot", False)]


def test_own_parameters_fail_on_another_corner(tmp_path, monkeypatch):
    made = synthetic_params.write(tmp_path / "model_params.txt", "tt", file_corner="ff_cold")
    fake_characterise(monkeypatch, made, [])
    with pytest.raises(paramfile.ParamFileError, match="corner is ff_cold, not tt"):
        offset_bench.own_parameters(corner_at("tt", tmp_path))


@pytest.mark.parametrize("case, message", [
    (None, "no parameter file"),
    ("char_params_garbled.txt", "cannot parse"),
    ("offset_params_short.txt", "keys missing"),
])
def test_own_parameters_fail_on_a_missing_or_garbled_file(tmp_path, monkeypatch, case, message):
    made = tmp_path / "model_params.txt" if case is None else CASES / case
    fake_characterise(monkeypatch, made, [])
    with pytest.raises(paramfile.ParamFileError, match=message):
        offset_bench.own_parameters(corner_at("tt", tmp_path))


def test_own_parameters_pass_a_failed_characterisation_on(tmp_path, monkeypatch):
    def characterise(corner, draft=None, drift=True):
        raise offsetcells.OffsetError("preamp deck failed")
    monkeypatch.setattr(offset_bench.characterise, "characterise", characterise)
    with pytest.raises(offsetcells.OffsetError, match="preamp deck failed"):
        offset_bench.own_parameters(corner_at("tt", tmp_path))


# WHOLE BENCH ON STAND-INS

class Runner:
    cpu = {"zero": 1.5, "trained_1": 2.0, "trained_2": 0.5}


class Work:
    runner = Runner()


def fill(receivers):
    """Every figure a receiver reports, with the residual rising by DQ and the worse sampler alternating."""
    for receiver in receivers:
        scale = (receiver.dq + 1) * 1e-4
        receiver.pre_offset = 1e-3
        receiver.samp_offset = {sampler: 2e-3 for sampler in offsetcells.SAMPLERS}
        receiver.codes = {"zqpu": 40, "vref": 70 + receiver.dq, "trim_even": 60 + receiver.dq,
                          "trim_odd": 90 - receiver.dq}
        receiver.vref = 0.54
        receiver.common_mode = 0.52
        for table in ("thresholds", "pad_thresholds", "model_thresholds", "centres", "eye_heights",
                      "model_residuals"):
            setattr(receiver, table, {sampler: 1e-3 for sampler in offsetcells.SAMPLERS})
        larger, smaller = ("odd", "even") if receiver.dq % 2 else ("even", "odd")
        receiver.residuals = {larger: scale, smaller: scale / 2}


def run_bench(tmp_path, monkeypatch, capsys, corner_name="tt"):
    made = synthetic_params.write(tmp_path / "model_params.txt", corner_name)
    calls, used = [], {}
    fake_characterise(monkeypatch, made, calls)
    monkeypatch.setattr(offset_bench.env, "corner_from_env", lambda environ, limits: corner_at(corner_name, tmp_path))

    def measure_offsets(corner, folder, receivers, params, bracket):
        used["offsets"] = params
        for receiver in receivers:
            receiver.pre_offset = 1e-3
            receiver.samp_offset = {sampler: 2e-3 for sampler in offsetcells.SAMPLERS}
        return "model", Work(), {"nominal_zero": 1e-4, "common_mode": 0.52, "nominal_sampler": 2e-4}

    def train(binary, params, folder, receivers):
        used.setdefault("train", []).append(params)
        return 165.3

    monkeypatch.setattr(offset_bench.offsetbench, "measure_offsets", measure_offsets)
    monkeypatch.setattr(offset_bench.offsetbench, "train", train)
    monkeypatch.setattr(offset_bench.offsetbench, "check_receivers",
                        lambda corner, folder, work, model, receivers: fill(receivers))
    monkeypatch.setattr(offset_bench.slicesim, "build", lambda folder: "tb_slice")
    monkeypatch.setattr(sys, "argv", ["benches/offset.py"])
    offset_bench.main()
    out = capsys.readouterr().out
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out, flags=re.M))
    return out, figures, calls, used, made


def test_bench_trains_and_compares_on_its_own_characterisation(tmp_path, monkeypatch, capsys):
    out, figures, calls, used, made = run_bench(tmp_path, monkeypatch, capsys)
    assert calls == [("tt", False)]
    assert used["offsets"] == made
    assert used["train"] == [made]
    assert "committed" not in out
    assert "this run's own characterisation at tt (model_params.txt" in out
    for name in ("characterise_cpu_s", "offsets_cpu_s", "build_cpu_s", "train_cpu_s", "receivers_cpu_s",
                 "cpu_minutes", "deck_trained_cpu_s"):
        assert name in figures
    assert float(figures["deck_trained_cpu_s"]) == pytest.approx(2.5)
    # the worst receiver is ppp on DQ 7 with 0.8 mV on its odd sampler
    assert float(figures["residual_mv"]) == pytest.approx(0.8)
    assert float(figures["residual_ppp_mv"]) == pytest.approx(0.8)
    assert float(figures["residual_even_ppp_mv"]) == pytest.approx(0.4)
    assert float(figures["residual_nnn_mv"]) == pytest.approx(0.7)
    assert float(figures["residual_odd_nnn_mv"]) == pytest.approx(0.35)
    assert figures["trim_even_ppp"] == "67" and figures["trim_odd_ppp"] == "83"
    assert figures["vref_code_ppp"] == "77"
    assert "note: worst: ppp" in out


def test_bench_stops_when_its_characterisation_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(offset_bench.env, "corner_from_env", lambda environ, limits: corner_at("tt", tmp_path))
    fake_characterise(monkeypatch, tmp_path / "absent.txt", [])
    monkeypatch.setattr(sys, "argv", ["benches/offset.py"])
    with pytest.raises(paramfile.ParamFileError, match="no parameter file"):
        offset_bench.main()
    assert "residual_mv" not in capsys.readouterr().out
