import os
import subprocess
from pathlib import Path

import pytest

from lyspod import slicesim
from tests import synthetic_params

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def reader(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tb_params")
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-I" + str(ROOT / "model"), str(ROOT / "model" / "lyspod_model.sv"),
               str(ROOT / "tb" / "tb_params.sv"), "--top-module", "tb_params", "-Mdir", str(folder),
               "-o", "tb_params"]
    result = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "tb_params"


def read(reader, path, corner="tt"):
    result = subprocess.run([str(reader), f"+params={path}", f"+corner={corner}"],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_good_file_known_levels(reader, tmp_path):
    path = synthetic_params.write(tmp_path / "p.txt", "tt")
    code, text = read(reader, path)
    assert code == 0, text
    figures = slicesim.parse_figures(text)
    # the synthetic levels were made with 21 Ohm of channel, so the reader must find it again
    assert figures["r_channel_ohm"] == pytest.approx(21.0, abs=0.01)
    assert figures["swing_scale_char"] == pytest.approx(1.0, abs=1e-9)
    assert figures["trim_code_for_zero"] == pytest.approx(64.0, abs=0.01)


@pytest.mark.parametrize("make, message", [
    (lambda p: p.with_name("none.txt"), "cannot open"),
    (lambda p: synthetic_params.write(p, "tt", drop={"vref_tau"}), "missing key vref_tau"),
    (lambda p: synthetic_params.write(p, "tt", drop={"edge_rise_17"}), "missing key edge_rise_17"),
    (lambda p: synthetic_params.write(p, "tt", change={"vref_tau": "nan"}), "NaN"),
    (lambda p: synthetic_params.write(p, "tt", change={"bias_wake": "1.0e-9x"}), "not a number"),
    (lambda p: synthetic_params.write(p, "tt", change={"odd_line": "1 2 3"}), "not 'key value bench'"),
    (lambda p: synthetic_params.write(p, "tt", file_corner="ss_hot"), "written at corner ss_hot"),
    (lambda p: synthetic_params.write(p, "tt", drop={"drift_per_v"}), "must come together"),
    (lambda p: synthetic_params.write(p, "tt", drop={"drift_per_c"}), "must come together"),
])
def test_bad_file_fails(reader, tmp_path, make, message):
    path = make(tmp_path / "p.txt")
    code, text = read(reader, path)
    assert code != 0
    assert message in text


def test_empty_file_fails(reader, tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("")
    code, text = read(reader, path)
    assert code != 0
    assert "empty file" in text


def test_file_without_drift_reads(reader, tmp_path):
    path = synthetic_params.write(tmp_path / "p.txt", "tt", drop={"drift_per_c", "drift_per_v"})
    code, text = read(reader, path)
    assert code == 0, text


def test_drift_shift_known_answer(reader, tmp_path):
    # the synthetic file carries 0.47 ps/C, so 20 C moves the strobe by 9.4 ps
    path = synthetic_params.write(tmp_path / "p.txt", "tt")
    result = subprocess.run([str(reader), f"+params={path}", "+corner=tt", "+temp_offset=20"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert slicesim.parse_figures(result.stdout)["drift_shift_ps"] == pytest.approx(9.4, abs=1e-3)


def test_drift_without_its_keys_fails(reader, tmp_path):
    path = synthetic_params.write(tmp_path / "p.txt", "tt", drop={"drift_per_c", "drift_per_v"})
    result = subprocess.run([str(reader), f"+params={path}", "+corner=tt", "+temp_offset=20"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing key drift_per_c" in result.stdout + result.stderr
