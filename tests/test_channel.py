import importlib.util
import re

import numpy as np
import pytest

from lyspod import channel

LOSS_DB = 2.0
LOSS_TOLERANCE = 0.1
PULSE_TOLERANCE = 0.03      # of the peak; a factor of 2 or one UI of shift is near 1.0
UI = 125e-12
EDGE = 20e-12
START = 100e-12
STOP = 2e-9


def load_fit():
    spec = importlib.util.spec_from_file_location("fit", channel.ROOT / "channel" / "fit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def victim_ac(tmp_path_factory):
    return channel.ladder_ac(tmp_path_factory.mktemp("ac"), stop=100e9, points=4001)


# LOSS

def test_ladder_is_current():
    _, _, text = load_fit().generate()
    committed = channel.LADDER.read_text()
    number = re.compile(r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?")
    stale = "channel/interposer.sp is stale, rerun channel/fit.py"
    assert number.sub("#", committed) == number.sub("#", text), stale
    old = np.array([float(x) for x in number.findall(committed)])
    new = np.array([float(x) for x in number.findall(text)])
    assert np.allclose(old, new, rtol=1e-4, atol=1e-3), stale


def test_victim_loss_at_4ghz(victim_ac):
    freq = victim_ac["frequency"].real
    response = channel.s21(victim_ac["v(src)"], victim_ac["v(v_out)"])
    assert channel.loss_db(freq, response, 4e9) == pytest.approx(LOSS_DB, abs=LOSS_TOLERANCE)


def test_single_line_loss_at_4ghz(tmp_path):
    raw = channel.ladder_ac(tmp_path, single=True, stop=16e9, points=401)
    response = channel.s21(raw["v(src)"], raw["v(out)"])
    assert channel.loss_db(raw["frequency"].real, response, 4e9) == pytest.approx(LOSS_DB, abs=LOSS_TOLERANCE)


def test_crosstalk_is_modest(tmp_path):
    raw = channel.ladder_ac(tmp_path, drive="a_in", stop=16e9, points=401)
    near = np.abs(channel.s21(raw["v(src)"], raw["v(v_in)"]))
    far = np.abs(channel.s21(raw["v(src)"], raw["v(v_out)"]))
    assert 0.005 < near.max() < 0.2
    assert 0.005 < far.max() < 0.2


# PULSE

def test_pulse_matches_inverse_fft(victim_ac, tmp_path):
    freq = victim_ac["frequency"].real
    response = channel.s21(victim_ac["v(src)"], victim_ac["v(v_out)"])
    time, expected = channel.pulse_response(freq, response, 1.0, UI, EDGE, START, 0.5e-12)
    raw = channel.ladder_pulse(tmp_path, 1.0, UI, EDGE, START, STOP)

    mismatch = channel.pulse_mismatch(time, expected, raw["time"], raw["v(v_out)"], 0, STOP)
    assert mismatch < PULSE_TOLERANCE
    assert channel.pulse_mismatch(time, expected, raw["time"] + UI, raw["v(v_out)"], UI, STOP) > PULSE_TOLERANCE
    assert channel.pulse_mismatch(time, expected, raw["time"], 2 * raw["v(v_out)"], 0, STOP) > PULSE_TOLERANCE


def test_missing_output_fails(tmp_path):
    deck = channel.ladder_deck("op", "v_in", "dc 0").replace("write out.raw", "echo nothing written")
    channel.run_ngspice(deck, tmp_path)
    with pytest.raises(channel.NgspiceOutputError, match="no ngspice output"):
        channel.read_raw(tmp_path / "out.raw")


def test_garbled_output_fails(tmp_path):
    raw = channel.ladder_ac(tmp_path, stop=16e9, points=401)
    path = tmp_path / "out.raw"
    text = path.read_text()
    path.write_text(text.replace(text.splitlines()[-2], "\t0.5,nan-ish", 1))
    with pytest.raises(channel.NgspiceOutputError, match="garbled value"):
        channel.read_raw(path)
    assert len(raw["frequency"]) == 401
