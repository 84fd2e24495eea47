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
    (lambda p: synthetic_params.write(p, "tt", drop={"drift_per_v_2"}), "missing key drift_per_v_2"),
    (lambda p: synthetic_params.write(p, "tt", drop={"n_drift"}), "missing key n_drift"),
    (lambda p: synthetic_params.write(p, "tt", change={"drift_code_0": 4}), "must start at delay code 0"),
    (lambda p: synthetic_params.write(p, "tt", change={"drift_code_2": 64}), "must rise"),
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
    path = synthetic_params.write(tmp_path / "p.txt", "tt", drop=synthetic_params.DRIFT_KEYS)
    code, text = read(reader, path)
    assert code == 0, text


# The synthetic table gives 0.47, 0.60 and 0.73 ps/C at codes 0, 64 and 128, so 20 C moves the
# strobe by 9.4 ps at code 0, 10.7 ps halfway to 64, 13.3 ps at 96 and, past the table, 17.2 ps at 192.
@pytest.mark.parametrize("code, shift_ps", [(0, 9.4), (32, 10.7), (64, 12.0), (96, 13.3), (128, 14.6),
                                            (192, 17.2)])
def test_drift_shift_known_answer_by_code(reader, tmp_path, code, shift_ps):
    path = synthetic_params.write(tmp_path / "p.txt", "tt")
    result = subprocess.run([str(reader), f"+params={path}", "+corner=tt", "+temp_offset=20",
                             f"+drift_code={code}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert slicesim.parse_figures(result.stdout)["drift_shift_ps"] == pytest.approx(shift_ps, abs=1e-3)


def test_drift_without_its_keys_fails(reader, tmp_path):
    path = synthetic_params.write(tmp_path / "p.txt", "tt", drop=synthetic_params.DRIFT_KEYS)
    result = subprocess.run([str(reader), f"+params={path}", "+corner=tt", "+temp_offset=20"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing key n_drift" in result.stdout + result.stderr
