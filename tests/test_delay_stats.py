import numpy as np
import pytest

from lyspod import delaystats


def table(delays, skew=0.0):
    return [(code, delay + skew / 2, delay - skew / 2) for code, delay in enumerate(delays)]


def text(rows):
    return delaystats.format_table(rows)


def ramp(step=2.8, base=200.0):
    return [base + step * code for code in range(256)]


def test_uniform_ramp():
    figures = delaystats.statistics(delaystats.parse_table(text(table(ramp()))))
    assert figures["step_ps"] == pytest.approx(2.8, abs=1e-3)
    assert figures["min_step_ps"] == pytest.approx(2.8, abs=1e-3)
    assert figures["range_ps"] == pytest.approx(255 * 2.8, abs=1e-2)
    assert figures["base_ps"] == pytest.approx(200.0, abs=1e-3)


def test_non_monotonic_step_is_negative():
    delays = ramp()
    delays[64] = delays[63] - 1.5
    figures = delaystats.statistics(delaystats.parse_table(text(table(delays))))
    assert figures["min_step_ps"] == pytest.approx(-1.5, abs=1e-3)


@pytest.mark.parametrize("where", [10, 200])
def test_largest_step_found_in_either_half(where):
    delays = ramp()
    delays[where:] = [d + 2.2 for d in delays[where:]]
    other = 220 if where == 10 else 20
    delays[other:] = [d + 1.0 for d in delays[other:]]
    figures = delaystats.statistics(delaystats.parse_table(text(table(delays))))
    assert figures["step_ps"] == pytest.approx(5.0, abs=1e-3)
    assert figures["min_step_ps"] == pytest.approx(2.8, abs=1e-3)


def test_edges_are_averaged_and_their_difference_reported():
    rows = table(ramp(), skew=4.0)
    rows[7] = (7, rows[7][1] + 3.0, rows[7][2] - 3.0)
    figures = delaystats.statistics(delaystats.parse_table(text(rows)))
    assert figures["base_ps"] == pytest.approx(200.0, abs=1e-3)
    assert figures["edge_diff_ps"] == pytest.approx(10.0, abs=1e-3)


def test_short_table_fails():
    with pytest.raises(ValueError, match="misses 156 codes"):
        delaystats.parse_table(text(table(ramp()[:100])))


def test_missing_code_fails():
    lines = text(table(ramp())).splitlines()
    del lines[51]
    with pytest.raises(ValueError, match=r"misses 1 codes \(50\)"):
        delaystats.parse_table("\n".join(lines))


@pytest.mark.parametrize("bad", ["5 20x.1 3.0", "5 nan 3.0", "5 1.0", "5 1.0 2.0 3.0"])
def test_garbled_line_fails(bad):
    lines = text(table(ramp())).splitlines()
    lines[6] = bad
    with pytest.raises(ValueError, match="line 7"):
        delaystats.parse_table("\n".join(lines))


def test_duplicate_code_fails():
    rows = table(ramp())
    rows[9] = (8, 1.0, 1.0)
    with pytest.raises(ValueError, match="twice"):
        delaystats.parse_table(text(rows))


def test_crossings_of_known_waveform():
    time = np.linspace(0, 1e-9, 1001)
    volts = 0.35 + 0.35 * np.sin(2 * np.pi * 2e9 * time + 0.1)
    edges = delaystats.crossings(time, volts, 0.35)
    expected = [((k * np.pi - 0.1) / (2 * np.pi * 2e9), -1 if k % 2 else 1) for k in range(1, 5)]
    assert [sense for _, sense in edges] == [sense for _, sense in expected]
    for (found, _), (want, _) in zip(edges, expected):
        assert found == pytest.approx(want, abs=2e-13)


def test_slot_delays_pair_edges_by_sense():
    inputs = [(100e-12, -1), (225e-12, 1)]
    outputs = [(400e-12, 1), (530e-12, -1)]
    delays = delaystats.slot_delays(inputs, outputs, inverting=True)
    assert delays[-1] == [pytest.approx(300e-12)]
    assert delays[1] == [pytest.approx(305e-12)]


def test_slot_delays_catch_lost_pulse_and_wrong_sense():
    inputs = [(100e-12, -1), (225e-12, 1)]
    with pytest.raises(ValueError, match="2 input edges but 1 output"):
        delaystats.slot_delays(inputs, [(400e-12, 1)], inverting=True)
    with pytest.raises(ValueError, match="wrong sense"):
        delaystats.slot_delays(inputs, [(400e-12, -1), (530e-12, 1)], inverting=True)


def pulses(rises, high):
    edges = []
    for rise in rises:
        edges += [(rise, 1), (rise + high, -1)]
    return edges


def test_steady_high_known_answer():
    edges = pulses([1e-9 + k * 250e-12 for k in range(6)], 117e-12)
    assert delaystats.steady_high(edges, 0.9e-9, 3e-9, 3) == pytest.approx(117e-12)


def test_steady_high_takes_the_pulse_asked_for():
    edges = pulses([1e-9, 1.25e-9], 110e-12) + pulses([1.5e-9, 1.75e-9], 133e-12)
    edges.sort()
    assert delaystats.steady_high(edges, 0.9e-9, 3e-9, 0) == pytest.approx(110e-12)
    assert delaystats.steady_high(edges, 0.9e-9, 3e-9, 3) == pytest.approx(133e-12)
    assert delaystats.steady_high(edges, 1.2e-9, 3e-9, 0) == pytest.approx(110e-12)


def test_steady_high_without_the_pulse_fails():
    edges = pulses([1e-9, 1.25e-9], 120e-12)
    with pytest.raises(delaystats.MeasureError, match="rising edges"):
        delaystats.steady_high(edges, 0.9e-9, 3e-9, 2)
    with pytest.raises(delaystats.MeasureError, match="does not close"):
        delaystats.steady_high(edges, 0.9e-9, 1.3e-9, 1)


def test_phase_error_known_answer_and_sign():
    clk = np.full(4, 640e-12)
    clkb = clk + np.array([-3e-12, -1e-12, 0.5e-12, 1e-12])
    worst, low, high = delaystats.phase_error(clk, clkb)
    assert worst == pytest.approx(3e-12)
    assert (low, high) == (pytest.approx(-3e-12), pytest.approx(1e-12))
    # swapped phases flip the sign, and the worst is taken in either order
    worst, low, high = delaystats.phase_error(clkb, clk)
    assert worst == pytest.approx(3e-12)
    assert (low, high) == (pytest.approx(-1e-12), pytest.approx(3e-12))


@pytest.mark.parametrize("clk, clkb", [([], []), ([1e-12, 2e-12], [1e-12]), ([1e-12, np.nan], [1e-12, 1e-12])])
def test_phase_error_bad_tables_fail(clk, clkb):
    with pytest.raises(delaystats.MeasureError):
        delaystats.phase_error(clk, clkb)
