import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lyspod.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plot_margin", ROOT / "benches" / "plot_margin.py")
plot_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_margin)

PS = 1e-12


def ps(value):
    return (np.asarray(value, dtype=float) / PS).tolist()


def scan_log(rows, points=None):
    lines = [f"scan {offset:.2f} ps: {errors} errors in {bits} bits" for offset, errors, bits in rows]
    lines.append(f"scan_points = {len(rows) if points is None else points}")
    return "\n".join(lines) + "\n"


def margin_log(margins):
    lines = []
    for (k, side), (setup, hold) in margins.items():
        lines.append(f"margin dq {k} {side:>4}: 0.5000 UI, setup {setup:.1f} ps, hold {hold:.1f} ps, "
                     f"eye 73.00 mV at the pad, 1283 bits")
    return "\n".join(lines) + "\nmargin_ui = 0.5000\n"


def every_sampler(setup=40.0, hold=40.0):
    return {(k, side): (setup, hold) for k in range(8) for side in ("even", "odd")}


# MODEL LOG
def test_scan_known_values():
    offsets, errors, bits = plot_margin.read_scan(scan_log([(-4, 120, 34816), (-2, 0, 34816), (0, 0, 32768)]))
    assert ps(offsets) == pytest.approx([-4, -2, 0])
    assert errors.tolist() == [120, 0, 0]
    assert bits.tolist() == [34816, 34816, 32768]


@pytest.mark.parametrize("text, message", [
    (scan_log([(-2, 1, 100), (0, 0, 100), (2, 5, 100)], points=4), "3 scan lines"),
    (scan_log([(-2, 1, 100), (0, 0, 100), (2, 5, 100)]).replace("scan_points = 3\n", ""), "scan_points"),
    (scan_log([(-2, 1, 100), (0, 0, 100), (2, 5, 100)]).replace("5 errors", "five errors"), "garbled"),
    (scan_log([(-2, 1, 100), (0, 0, 100), (2, 5, 100)]).replace("in 100 bits", "in 100"), "garbled"),
    (scan_log([(-2, 1, 100), (2, 0, 100), (0, 5, 100)]), "not increasing"),
    (scan_log([(-2, 1, 100), (0, 0, 0), (2, 5, 100)]), "out of range"),
    ("margin_ui = 0.54\n", "scan_points"),
])
def test_bad_scan_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        plot_margin.read_scan(text)


def test_margins_known_values():
    margins = every_sampler()
    margins[(3, "odd")] = (33.7, 41.2)
    read = plot_margin.read_margins(margin_log(margins))
    assert len(read) == 16
    assert ps(read[(3, "odd")]) == pytest.approx([33.7, 41.2])
    assert ps(read[(3, "even")]) == pytest.approx([40, 40])


def test_missing_margin_fails():
    margins = every_sampler()
    del margins[(5, "even")]
    with pytest.raises(MeasureError, match="dq 5 even"):
        plot_margin.read_margins(margin_log(margins))


def test_model_log_without_margins_fails():
    with pytest.raises(MeasureError, match="no margin line"):
        plot_margin.read_margins("margin_ui = 0.5396\nmargin_dq = 0\n")


def test_repeated_margin_fails():
    text = margin_log(every_sampler())
    with pytest.raises(MeasureError, match="twice"):
        plot_margin.read_margins(text + text)


# SCAN WINDOW
OFFSETS = np.arange(-10, 12, 2) * PS


def test_window_known_edges():
    errors = [90, 7, 0, 0, 0, 0, 0, 0, 3, 40, 80]
    assert ps(plot_margin.error_free_window(OFFSETS, errors)) == pytest.approx([-6, 4])
    assert ps(plot_margin.error_free_window(OFFSETS, errors[::-1])) == pytest.approx([-4, 6])


def test_window_holds_the_trained_point():
    errors = [0, 0, 0, 9, 0, 0, 0, 2, 5, 7, 8]
    assert ps(plot_margin.error_free_window(OFFSETS, errors)) == pytest.approx([-2, 2])


@pytest.mark.parametrize("errors, message", [
    ([9, 0, 0, 0, 0, 1, 0, 0, 0, 0, 9], "at the trained point"),
    ([0, 0, 0, 0, 0, 0, 0, 0, 0, 4, 9], "both sides"),
    ([9, 4, 0, 0, 0, 0, 0, 0, 0, 0, 0], "both sides"),
])
def test_window_without_failing_sides_fails(errors, message):
    with pytest.raises(MeasureError, match=message):
        plot_margin.error_free_window(OFFSETS, errors)


# ESTIMATED BATHTUB
def test_q_function_at_the_target():
    assert plot_margin.q_function(7.0345) == pytest.approx(1e-12, rel=1e-3)


def test_bathtub_width_known_answer():
    # Q(x) = 1e-12 at x = 7.0345, so each side moves in by 0.0045 x 2 ps against the model's 7.03
    margins = {(0, "even"): (30 * PS, 40 * PS)}
    early, late = plot_margin.failing_edges(margins)
    assert ps([early, late]) == pytest.approx([-44.06, 54.06])
    assert plot_margin.bathtub(early, early, late) == pytest.approx(0.5, rel=1e-6)
    left, right, width = plot_margin.width_at(early, late)
    assert ps(left) == pytest.approx(-29.991, abs=0.005)
    assert ps(right) == pytest.approx(39.991, abs=0.005)
    assert ps(width) == pytest.approx(69.982, abs=0.01)


def test_edges_take_the_worst_side_of_any_sampler():
    first = {(0, "even"): (30 * PS, 40 * PS), (4, "odd"): (35 * PS, 25 * PS)}
    second = {(4, "odd"): (35 * PS, 25 * PS), (0, "even"): (30 * PS, 40 * PS)}
    for margins in (first, second):
        early, late = plot_margin.failing_edges(margins)
        assert ps(early) == pytest.approx(-44.06)
        assert ps(late) == pytest.approx(39.06)
        assert ps(plot_margin.width_at(early, late)[2]) == pytest.approx(54.982, abs=0.01)


def test_closed_bathtub_fails():
    with pytest.raises(MeasureError, match="does not reach"):
        plot_margin.width_at(-5 * PS, 5 * PS)
