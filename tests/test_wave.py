import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lyspod.energy import energy
from lyspod.errors import MeasureError
from lyspod.wave import check_log, read_wrdata

CASES = Path(__file__).parent / "cases"
NAMES = ["v(in)", "v(out)", "i(vin)"]
R = 1e3
C = 50e-15
VDD = 0.7
T_STOP = 500e-12


def run_deck(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    log = folder / (deck.stem + ".log")
    subprocess.run(["ngspice", "-b", str(deck), "-o", str(log)], cwd=folder,
                   capture_output=True, timeout=60)
    return log, folder / (deck.stem + ".txt")


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    return run_deck(CASES / "wave_rc.sp", tmp_path_factory.mktemp("rc"))


@pytest.fixture(scope="module")
def abort_run(tmp_path_factory):
    return run_deck(CASES / "wave_abort.sp", tmp_path_factory.mktemp("abort"))


@pytest.fixture
def rc_lines(rc_run):
    return rc_run[1].read_text().splitlines()


def write(folder, lines):
    path = folder / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# NGSPICE OUTPUT

def test_columns_match_names(rc_run):
    wave = read_wrdata(rc_run[1], NAMES)
    assert set(wave) == {"time", *NAMES}
    assert wave["time"][0] == 0.0
    assert wave["time"][-1] == pytest.approx(T_STOP)
    assert wave["v(in)"][-1] == pytest.approx(VDD)

    # Ohm's law ties the three columns together, so a swapped column fails here
    drop = wave["v(in)"] - wave["v(out)"]
    assert np.allclose(-wave["i(vin)"] * R, drop, atol=1e-6)
    assert drop.max() > 0.5


def test_names_ignore_case(rc_run):
    wave = read_wrdata(rc_run[1], ["V(OUT)"])
    assert wave["V(OUT)"][-1] == pytest.approx(VDD, abs=1e-3)


def test_supply_sign(rc_run):
    # charging C through R from a step draws C*VDD^2 from the source
    wave = read_wrdata(rc_run[1], NAMES)
    drawn = energy(wave["time"], -wave["i(vin)"], wave["v(in)"], 0.0, T_STOP)
    assert drawn == pytest.approx(C * VDD**2, rel=0.01)


def test_finished_run_passes(rc_run):
    log, wave = rc_run
    assert check_log(log, T_STOP, wave) == pytest.approx(T_STOP)


def test_short_wave_fails(rc_run):
    log, wave = rc_run
    with pytest.raises(MeasureError, match="stopped at"):
        check_log(log, 2 * T_STOP, wave)


def test_aborted_run_fails(abort_run):
    log, wave = abort_run
    with pytest.raises(MeasureError, match="Timestep too small"):
        check_log(log, 400e-12, wave)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        read_wrdata(wave, ["v(x)"])


def test_error_line_fails(tmp_path, rc_run):
    log = tmp_path / "run.log"
    log.write_text("Circuit: lane\nError: unknown subckt: xdrv\n")
    with pytest.raises(MeasureError, match="unknown subckt"):
        check_log(log, T_STOP, rc_run[1])


# GARBLED FILES

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", NAMES)
    with pytest.raises(MeasureError, match="no such file"):
        check_log(tmp_path / "absent.log", T_STOP, tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(write(tmp_path, [""]), NAMES)


def test_unknown_name(tmp_path, rc_lines):
    with pytest.raises(MeasureError, match=r"no column v\(outp\)"):
        read_wrdata(write(tmp_path, rc_lines), ["v(outp)"])


def test_no_header(tmp_path, rc_lines):
    with pytest.raises(MeasureError, match="not time"):
        read_wrdata(write(tmp_path, rc_lines[1:]), NAMES)


def test_header_only(tmp_path, rc_lines):
    with pytest.raises(MeasureError, match="no data rows"):
        read_wrdata(write(tmp_path, rc_lines[:1]), NAMES)


def test_short_row(tmp_path, rc_lines):
    rc_lines[10] = " ".join(rc_lines[10].split()[:-1])
    with pytest.raises(MeasureError, match="line 11 has 3 fields, expected 4"):
        read_wrdata(write(tmp_path, rc_lines), NAMES)


def test_text_field(tmp_path, rc_lines):
    rc_lines[20] = rc_lines[20].replace("e", "x", 1)
    with pytest.raises(MeasureError, match="line 21 is not numeric"):
        read_wrdata(write(tmp_path, rc_lines), NAMES)


def test_repeated_time(tmp_path, rc_lines):
    rc_lines.insert(30, rc_lines[29])
    with pytest.raises(MeasureError, match="not strictly increasing at line 31"):
        read_wrdata(write(tmp_path, rc_lines), NAMES)
