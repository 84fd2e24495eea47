import importlib.util
from pathlib import Path

import pytest

from lyspod.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plot_training", ROOT / "benches" / "plot_training.py")
plot_training = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_training)

HEADER = "time_us zqpd zqpu " + " ".join(f"vref{k} delay{k} trim_even{k} trim_odd{k}" for k in range(8))


def write(path, rows):
    path.write_text("\n".join([HEADER] + rows) + "\n")
    return path


def test_trace_columns_by_name(tmp_path):
    first = "0.0000 40 40 " + " ".join(f"{78 + k} 128 64 64" for k in range(8))
    second = "12.5000 41 39 " + " ".join(f"{70 + k} {100 + k} 60 66" for k in range(8))
    columns = plot_training.read_trace(write(tmp_path / "t.txt", [first, second]))
    assert columns["time_us"].tolist() == [0.0, 12.5]
    assert columns["zqpd"].tolist() == [40, 41] and columns["zqpu"].tolist() == [40, 39]
    assert columns["vref3"].tolist() == [81, 73] and columns["delay7"].tolist() == [128, 107]
    assert columns["trim_odd0"].tolist() == [64, 66]


@pytest.mark.parametrize("rows, message", [
    ([], "no change of code"),
    (["0.0 40 40 1 2"], "has 5 fields"),
    (["0.0 40 forty " + " ".join("1 2 3 4" for _ in range(8))], "not numbers"),
])
def test_bad_trace_fails(tmp_path, rows, message):
    with pytest.raises(MeasureError, match=message):
        plot_training.read_trace(write(tmp_path / "t.txt", rows))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(MeasureError, match="no training trace"):
        plot_training.read_trace(tmp_path / "none.txt")
