from pathlib import Path

import numpy as np
import pytest

from lyspod import slicesim
from lyspod.slicesim import SliceSimError
from tests import synthetic_params

CASES = Path(__file__).parent / "cases"
FAKE = CASES / "fake_tb_slice.sh"


@pytest.fixture
def params(tmp_path):
    return synthetic_params.write(tmp_path / "params.txt", "ss_hot")


def fake(monkeypatch, output, code=0):
    monkeypatch.setenv("FAKE_OUTPUT", str(CASES / output))
    monkeypatch.setenv("FAKE_EXIT", str(code))


# FIGURES
def test_figures_known_values():
    figures = slicesim.parse_figures("zqpd = 39\nmargin_ui = -0.2250\nmargin dq 0 even = 0.3 UI over 640 bits\n")
    assert figures == {"zqpd": 39.0, "margin_ui": -0.225}


@pytest.mark.parametrize("text", ["zqpu = forty\n", "margin_ui = nan\n", "margin_ui = inf\n",
                                  "zqpd = 1\nzqpd = 2\n"])
def test_figures_garbled_fail(text):
    with pytest.raises(SliceSimError):
        slicesim.parse_figures(text)


def test_figures_missing_fail():
    with pytest.raises(SliceSimError, match="margin_ui"):
        slicesim.parse_figures("zqpd = 39\n", ["zqpd", "margin_ui"])


# RUNS THROUGH A STAND-IN BINARY
def test_run_zq_reads_codes(monkeypatch, tmp_path, params):
    fake(monkeypatch, "slicesim_zq.txt")
    result = slicesim.run_zq(params, tmp_path, binary=FAKE)
    assert result == {"zqpd": 39, "zqpu": 42, "zq_fail": False}
    assert "+corner=ss_hot" in (tmp_path / "zq.log").read_text()


@pytest.mark.parametrize("output", ["slicesim_zq_garbled.txt", "slicesim_zq_nan.txt", "slicesim_zq_short.txt"])
def test_run_zq_bad_output_fails(monkeypatch, tmp_path, params, output):
    fake(monkeypatch, output)
    with pytest.raises(SliceSimError):
        slicesim.run_zq(params, tmp_path, binary=FAKE)


def test_run_failed_exit_fails(monkeypatch, tmp_path, params):
    fake(monkeypatch, "slicesim_zq.txt", code=1)
    with pytest.raises(SliceSimError, match="exit 1"):
        slicesim.run_zq(params, tmp_path, binary=FAKE)


def test_missing_binary_fails(tmp_path, params):
    with pytest.raises(SliceSimError, match="no such binary"):
        slicesim.run_zq(params, tmp_path, binary=tmp_path / "nothing")


# PARAMETER FILE
def test_corner_from_params(params):
    assert slicesim.params_corner(params) == "ss_hot"


def test_corner_missing_fails():
    with pytest.raises(SliceSimError, match="no corner"):
        slicesim.params_corner(CASES / "params_corner_missing.txt")


def test_aggressor_launch_on_l_grid(tmp_path):
    path = synthetic_params.write(tmp_path / "p.txt", "tt", change={"tx_pad_delay": 75e-12})
    # an aggressor edge at ctl time 1 ns sits on the grid 65 ps earlier
    assert slicesim.aggressor_launch(path, 1e-9) == pytest.approx(0.935e-9, abs=1e-15)


# WAVEFORM FILE
def test_wave_reads_columns():
    time, value = slicesim.read_wave(CASES / "wave_good.txt")
    assert np.allclose(time, [1e-12, 2e-12, 3e-12])
    assert np.allclose(value, [0.1, -0.1, 0.05])


@pytest.mark.parametrize("name", ["wave_garbled.txt", "no_such_wave.txt"])
def test_wave_bad_file_fails(name):
    with pytest.raises(SliceSimError):
        slicesim.read_wave(CASES / name)


def test_wave_bits_checked(tmp_path, params):
    with pytest.raises(SliceSimError, match="victim"):
        slicesim.waveform(params, tmp_path, "0120", "0", "1", 1e-9,
                          codes={"zqpd": 40, "zqpu": 40, "vref": 78}, binary=FAKE)


def test_run_margin_reads_figures(monkeypatch, tmp_path, params):
    fake(monkeypatch, "slicesim_margin.txt")
    figures = slicesim.margin_figures(params, tmp_path, binary=FAKE)
    assert figures["margin_ui"] == pytest.approx(0.5399)
    assert figures["margin_sampler_odd"] == 1
    assert "+mode=margin" in (tmp_path / "margin.log").read_text()


def test_run_margin_without_the_margin_fails(monkeypatch, tmp_path, params):
    fake(monkeypatch, "slicesim_margin_short.txt")
    with pytest.raises(SliceSimError, match="margin_ui"):
        slicesim.margin_figures(params, tmp_path, binary=FAKE)


def test_run_model_without_drift(monkeypatch, tmp_path, params):
    fake(monkeypatch, "slicesim_model_no_drift.txt")
    figures = slicesim.model_figures(params, tmp_path, binary=FAKE, drift=False)
    assert figures["idle_exit_errors"] == 0
    assert figures["margin_dq7_ui"] == pytest.approx(0.62)
    assert "margin_after_drift_ui" not in figures
    assert "+no_drift" in (tmp_path / "model.log").read_text()


def test_run_model_with_drift(monkeypatch, tmp_path, params):
    fake(monkeypatch, "slicesim_model.txt")
    figures = slicesim.model_figures(params, tmp_path, binary=FAKE)
    assert figures["margin_after_drift_ui"] == pytest.approx(0.39)
    assert "+no_drift" not in (tmp_path / "model.log").read_text()


def test_run_model_drift_figures_missing_fails(monkeypatch, tmp_path, params):
    fake(monkeypatch, "slicesim_model_no_drift.txt")
    with pytest.raises(SliceSimError, match="idle_exit_errors_drift"):
        slicesim.model_figures(params, tmp_path, binary=FAKE)


def test_run_model_drift_figures_under_no_drift_fail(monkeypatch, tmp_path, params):
    fake(monkeypatch, "slicesim_model.txt")
    with pytest.raises(SliceSimError, match="no_drift"):
        slicesim.model_figures(params, tmp_path, binary=FAKE, drift=False)
