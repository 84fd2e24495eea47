from pathlib import Path

import pytest

from lyspod import env
from lyspod.env import corner_from_env, write_spiceinit
from lyspod.errors import MeasureError

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "lyspodslice.limits.toml"
NOKIT = Path(__file__).parent / "cases" / "env_nokit.limits.toml"


@pytest.fixture
def environ():
    return {
        "SIGNOFF_CORNER": "ss_hot",
        "SIGNOFF_PROCESS": "ss",
        "SIGNOFF_VDD": "0.665",
        "SIGNOFF_TEMP": "105",
        "SIGNOFF_RSCALE": "1.15",
        "SIGNOFF_CSCALE": "1.1",
        "SIGNOFF_LSCALE": "1.05",
        "SIGNOFF_WIRESCALE": "2.0",
        "SIGNOFF_DIR": "/tmp/run",
        "SIGNOFF_HEADER": "/tmp/run/header.sp",
        "SIGNOFF_NETLIST": "/tmp/run/netlist.sp",
    }


# CORNER

def test_corner_read(environ):
    corner = corner_from_env(environ, LIMITS)
    assert corner.name == "ss_hot"
    assert corner.process == "ss"
    assert (corner.vdd, corner.temp) == (0.665, 105.0)
    assert (corner.rscale, corner.cscale, corner.lscale, corner.wirescale) == (1.15, 1.1, 1.05, 2.0)
    assert corner.folder == Path("/tmp/run")
    assert corner.header == Path("/tmp/run/header.sp")
    assert corner.netlist == Path("/tmp/run/netlist.sp")


def test_cold_corner(environ):
    environ.update(SIGNOFF_CORNER="ff_cold", SIGNOFF_TEMP="-40")
    corner = corner_from_env(environ, LIMITS)
    assert (corner.name, corner.temp) == ("ff_cold", -40.0)


def test_unknown_corner(environ):
    environ["SIGNOFF_CORNER"] = "fs_hot"
    with pytest.raises(MeasureError, match="corner 'fs_hot' is not in"):
        corner_from_env(environ, LIMITS)


def test_unknown_kit(environ):
    environ["SIGNOFF_CORNER"] = "tt"
    with pytest.raises(MeasureError, match="kit is 'nokit'"):
        corner_from_env(environ, NOKIT)


def test_missing_limits(environ, tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        corner_from_env(environ, tmp_path / "absent.toml")


@pytest.mark.parametrize("name", [
    "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
    "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_LSCALE", "SIGNOFF_WIRESCALE",
    "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
])
def test_missing_variable(environ, name):
    del environ[name]
    with pytest.raises(MeasureError, match=f"{name} is not set"):
        corner_from_env(environ, LIMITS)


@pytest.mark.parametrize("text", ["0.7V", "", "nan"])
def test_not_a_number(environ, text):
    environ["SIGNOFF_VDD"] = text
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        corner_from_env(environ, LIMITS)


# SPICEINIT

def test_spiceinit_from_pdk_root(tmp_path):
    path = write_spiceinit(tmp_path, {"PDK_ROOT": "/srv/pdk"})
    assert path == tmp_path / ".spiceinit"
    assert path.read_text().splitlines() == [
        "set num_threads=1",
        "osdi /srv/pdk/asap7/models/osdi/bsimcmg.osdi",
    ]


def test_spiceinit_default_root(tmp_path):
    path = write_spiceinit(tmp_path, {})
    assert "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi" in path.read_text().splitlines()


def test_cpu_seconds_counts_finished_children():
    import subprocess
    import sys
    before = env.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    after = env.cpu_seconds()
    assert after - before > 0.01
    assert after - before < 30
