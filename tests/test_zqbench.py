import importlib.util
import sys
import types
from pathlib import Path

import pytest

import lyspod

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def bench():
    spec = importlib.util.spec_from_file_location("zq_bench", ROOT / "benches" / "zq.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def model(monkeypatch):
    fake = types.ModuleType("lyspod.slicesim")
    monkeypatch.setitem(sys.modules, "lyspod.slicesim", fake)
    # an earlier import leaves the real module on the package, where the bench's import finds it first
    monkeypatch.setattr(lyspod, "slicesim", fake, raising=False)
    return fake


def test_codes_from_the_model(bench, model, tmp_path):
    model.run_zq = lambda params, folder: {"zqpu": 41, "zqpd": 38, "zq_fail": 0}
    assert bench.logic_codes(tmp_path / "p.txt", tmp_path) == {"zqpu": 41, "zqpd": 38}


def test_codes_are_not_swapped(bench, model, tmp_path):
    model.run_zq = lambda params, folder: {"zqpd": 38, "zqpu": 41}
    assert bench.logic_codes(tmp_path / "p.txt", tmp_path)["zqpd"] == 38


def test_missing_model_fails(bench, monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "lyspod.slicesim", None)
    monkeypatch.delattr(lyspod, "slicesim", raising=False)
    with pytest.raises(bench.ZqBenchError, match="no codes to measure"):
        bench.logic_codes(tmp_path / "p.txt", tmp_path)


@pytest.mark.parametrize("result, message", [
    ({"zqpu": 41}, "no zqpd"),
    ({"zqpu": 64, "zqpd": 38}, "zqpu = 64"),
    ({"zqpu": 41, "zqpd": True}, "zqpd = True"),
    ({"zqpu": "41", "zqpd": 38}, "zqpu = '41'"),
    ((41, 38), "not a mapping"),
    ({"zqpu": 0, "zqpd": 63, "zq_fail": 1}, "zq_fail"),
])
def test_bad_results_fail(bench, model, tmp_path, result, message):
    model.run_zq = lambda params, folder: result
    with pytest.raises(bench.ZqBenchError, match=message):
        bench.logic_codes(tmp_path / "p.txt", tmp_path)
