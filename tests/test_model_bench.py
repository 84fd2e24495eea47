import importlib.util
from pathlib import Path

import pytest

from lyspod import slicesim

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(folder, limits, config):
    (folder / "limits.toml").write_text(limits)
    path = folder / "config.toml"
    path.write_text(config.replace("LIMITS", str(folder / "limits.toml")))
    return path


LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"
[[corner]]
name = "ss_cold"
[[spec]]
name = "idle_exit"
figure = "model.idle_exit_errors"
max = 0
"""


def test_drift_corners_are_those_of_the_drift_rows(tmp_path):
    config = write(tmp_path, LIMITS, 'include = "LIMITS"\n[[spec]]\nname = "d"\n'
                   'figure = "model.margin_after_drift_ui"\nmin = 0.2\ncorners = ["ss_cold"]\n')
    assert bench().drift_corners(config) == {"ss_cold"}


def test_a_drift_row_without_corners_holds_everywhere(tmp_path):
    config = write(tmp_path, LIMITS + '[[spec]]\nname = "d"\nfigure = "model.idle_exit_errors_drift"\nmax = 0\n',
                   'include = "LIMITS"\n')
    assert bench().drift_corners(config) == {"tt", "ss_hot", "ss_cold"}


def test_no_drift_row_means_no_drift_corner(tmp_path):
    config = write(tmp_path, LIMITS, 'include = "LIMITS"\n')
    assert bench().drift_corners(config) == set()


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(slicesim.SliceSimError):
        bench().drift_corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname =")
    with pytest.raises(slicesim.SliceSimError):
        bench().drift_corners(garbled)


def test_the_project_judges_drift_at_the_slow_corners_only():
    assert bench().drift_corners() == {"ss_hot", "ss_cold"}
