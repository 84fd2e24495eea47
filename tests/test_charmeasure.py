import math

import numpy as np
import pytest

from lyspod import charmeasure as measure
from lyspod.charmeasure import (Search, edge_table, exponential_tau, first_crossing, fit_linear_part,
                                linear_part, mean_level, settle_time, threshold_from_decisions, transitions,
                                worst)
from lyspod.errors import MeasureError

GHZ = 2 * np.pi * 1e9


# PREAMPLIFIER FIT

def response(zero, poles, delay, points=120):
    freq = np.logspace(7, np.log10(25e9), points)
    return freq, linear_part(2j * np.pi * freq, zero, poles, delay)


def test_fit_recovers_a_pair_a_real_pole_and_the_delay():
    zero = -3.0 * GHZ
    poles = [complex(-6, 8) * GHZ, complex(-6, -8) * GHZ, -20.0 * GHZ]
    freq, value = response(zero, poles, 5e-12)
    found_zero, found_poles, delay, error = fit_linear_part(freq, value)
    assert found_zero == pytest.approx(zero, rel=0.01)
    assert sorted(found_poles, key=lambda p: (p.real, p.imag)) == pytest.approx(
        sorted(poles, key=lambda p: (p.real, p.imag)), rel=0.01)
    assert delay == pytest.approx(5e-12, abs=0.1e-12)
    assert error < 1e-3


def test_fit_takes_two_real_poles_when_they_suffice():
    zero = -4.0 * GHZ
    poles = [-5.0 * GHZ, -15.0 * GHZ]
    freq, value = response(zero, poles, 0.0)
    found_zero, found_poles, delay, error = fit_linear_part(freq, value)
    assert len(found_poles) == 2
    assert sorted(p.real for p in found_poles) == pytest.approx(sorted(p.real for p in poles), rel=0.01)
    assert found_zero == pytest.approx(zero, rel=0.01)
    assert delay == pytest.approx(0.0, abs=0.1e-12)


def test_fit_refuses_a_response_that_is_not_normalised():
    freq, value = response(-3.0 * GHZ, [-5.0 * GHZ, -15.0 * GHZ], 0.0)
    with pytest.raises(MeasureError):
        fit_linear_part(freq, 3.0 * value)


def test_fit_refuses_a_garbled_response():
    freq, value = response(-3.0 * GHZ, [-5.0 * GHZ, -15.0 * GHZ], 0.0)
    value[40] = np.nan
    with pytest.raises(MeasureError):
        fit_linear_part(freq, value)
    with pytest.raises(MeasureError):
        fit_linear_part(freq[:5], value[:5])


# EDGES AND LEVELS

def rc_step(low, high, start, tau, stop=3e-9, step=1e-12):
    time = np.arange(0, stop, step)
    value = np.where(time < start, low, high + (low - high) * np.exp(-(time - start) / tau))
    return time, value


def test_edge_table_of_an_rc_rise():
    time, value = rc_step(0.374, 0.700, 1.0e-9, 50e-12)
    table = edge_table(time, value, 0.5e-9, 0.374, 1e-12, 1500)
    assert table[0] == pytest.approx(0.0, abs=1e-9)
    assert table[499] == pytest.approx(0.0, abs=1e-9)
    assert table[550] == pytest.approx(0.326 * (1 - math.exp(-1)), rel=1e-3)
    assert table[-1] == pytest.approx(0.326, rel=1e-6)


def test_edge_table_of_a_fall_is_negative():
    time, value = rc_step(0.700, 0.374, 1.0e-9, 30e-12)
    table = edge_table(time, value, 0.5e-9, 0.700, 1e-12, 1500)
    assert table[530] == pytest.approx(-0.326 * (1 - math.exp(-1)), rel=1e-3)
    assert table[-1] == pytest.approx(-0.326, rel=1e-6)


def test_edge_table_past_the_waveform_fails():
    time, value = rc_step(0.374, 0.700, 1.0e-9, 50e-12)
    with pytest.raises(MeasureError):
        edge_table(time, value, 2.0e-9, 0.374, 1e-12, 1500)


def test_level_and_crossing_of_an_rc_step():
    time, value = rc_step(0.0, 1.0, 1.0e-9, 100e-12)
    assert mean_level(time, value, 0.2e-9, 0.9e-9) == pytest.approx(0.0)
    assert first_crossing(time, value, 0.5, "rise", 0.5e-9) == pytest.approx(1e-9 + 100e-12 * math.log(2),
                                                                              abs=0.05e-12)
    with pytest.raises(MeasureError):
        first_crossing(time, value, 0.5, "fall", 0.5e-9)


def test_transitions_in_order_with_their_signs():
    time = np.linspace(0, 1e-9, 1001)
    value = np.sin(2 * np.pi * 4e9 * time)
    at, sign = transitions(time, value, 0.0, 10e-12)
    assert at[:3] == pytest.approx([125e-12, 250e-12, 375e-12], abs=0.01e-12)
    assert list(sign[:3]) == [-1, 1, -1]


# SETTLING

def test_tau_of_a_known_exponential():
    time = np.linspace(0, 200e-9, 4001)
    value = 0.55 - 0.026 * np.exp(-time / 16e-9)
    assert exponential_tau(time, value, 0.0, 0.55) == pytest.approx(16e-9, rel=1e-3)


def test_tau_of_a_falling_exponential():
    time = np.linspace(0, 200e-9, 4001)
    value = 0.50 + 0.026 * np.exp(-time / 30e-9)
    assert exponential_tau(time, value, 0.0, 0.50) == pytest.approx(30e-9, rel=1e-3)


def test_tau_without_a_tail_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        exponential_tau(time, np.full(time.size, 0.5), 0.0, 0.5)


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 100e-9, 100001)
    value = 0.5 + 0.1 * np.exp(-(time - 1e-9).clip(0) / 10e-9)
    expected = 10e-9 * math.log(0.1 / 1e-3)
    assert settle_time(time, value, 1e-9, 0.5, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_time_fails_when_not_settled():
    time = np.linspace(0, 10e-9, 1001)
    value = 0.5 + 0.1 * np.exp(-time / 10e-9)
    with pytest.raises(MeasureError):
        settle_time(time, value, 0.0, 0.5, 1e-3)


# WORST

@pytest.mark.parametrize("values", [(25.5e-12, 19.6e-12), (19.6e-12, 25.5e-12)])
def test_worst_takes_the_largest_in_either_order(values):
    assert worst(values) == 25.5e-12
    assert worst(values, larger=False) == 19.6e-12


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, math.nan])


# THRESHOLDS

def test_threshold_of_a_staircase():
    inputs = np.linspace(-0.01, 0.01, 21)
    decisions = (inputs > 0.0023).astype(int)
    assert threshold_from_decisions(inputs, decisions) == pytest.approx((0.002, 0.003))


def test_threshold_of_a_staircase_that_steps_back_fails():
    with pytest.raises(MeasureError):
        threshold_from_decisions([0, 1, 2, 3, 4], [0, 1, 0, 1, 1])


@pytest.mark.parametrize("decisions", [[0, 0, 0], [1, 1, 1], [0, 2, 1], [0, 1]])
def test_threshold_of_garbled_decisions_fails(decisions):
    with pytest.raises(MeasureError):
        threshold_from_decisions([0.0, 1.0, 2.0], decisions)


def run_search(search, threshold):
    rounds = 0
    while not search.done:
        probes = search.probes()
        search.update(probes, [int(probe > threshold) for probe in probes])
        rounds += 1
        assert rounds < 40
    return search.value, rounds


def test_search_closes_on_the_threshold():
    value, rounds = run_search(Search("test", -0.2, 0.2, 1, 0.4e-3), 0.0123)
    assert value == pytest.approx(0.0123, abs=0.2e-3)
    assert rounds == 10


def test_search_moves_to_its_fallback():
    value, _ = run_search(Search("test", -0.025, 0.025, 1, 0.4e-3, (-0.2, 0.2)), -0.0731)
    assert value == pytest.approx(-0.0731, abs=0.2e-3)
    value, _ = run_search(Search("test", -0.025, 0.025, 1, 0.4e-3, (-0.2, 0.2)), 0.0912)
    assert value == pytest.approx(0.0912, abs=0.2e-3)


def test_search_with_the_threshold_in_the_last_step_at_an_end():
    # bisection of +-25 mV at 0.4 mV ends on [-25, -24.61] and [24.61, 25] mV
    for threshold in (-0.0248, 0.0248):
        value, _ = run_search(Search("test", -0.025, 0.025, 1, 0.4e-3, (-0.2, 0.2)), threshold)
        assert value == pytest.approx(threshold, abs=0.2e-3)


def test_search_outside_its_bracket_without_fallback_fails():
    with pytest.raises(MeasureError):
        run_search(Search("test", -0.025, 0.025, 1, 0.4e-3), 0.05)
    with pytest.raises(MeasureError):
        run_search(Search("test", -0.025, 0.025, 1, 0.4e-3, (-0.2, 0.2)), 0.5)


def test_edge_table_ahead_of_a_quiet_waveform_is_zero():
    time, value = rc_step(0.700, 0.690, 1.0e-9, 50e-12)
    time, value = time[time >= 0.2e-9], value[time >= 0.2e-9]
    table = edge_table(time, value, 0.1e-9, 0.700, 1e-12, 1500, quiet_until=0.9e-9)
    assert table[:100] == pytest.approx(0.0)
    assert table[-1] == pytest.approx(-0.010, rel=1e-4)
    with pytest.raises(MeasureError):
        edge_table(time, value, 0.1e-9, 0.700, 1e-12, 1500)


def test_strobe_train_skips_power_up_transitions():
    ui = 125e-12
    # a settling line: a fall at 445 ps and a rise at 566 ps, then the strobe from 1136 ps on
    at = np.array([445e-12, 566e-12, 1136e-12, 1256e-12, 1386e-12, 1506e-12, 1636e-12])
    sign = np.array([-1, 1, -1, 1, -1, 1, -1])
    train, train_sign = measure.strobe_train(at, sign, 5, ui)
    assert train[0] == pytest.approx(1136e-12) and train.size == 5
    assert list(train_sign) == [-1, 1, -1, 1, -1]


def test_strobe_train_needs_alternating_signs_one_ui_apart():
    ui = 125e-12
    at = np.arange(6) * ui
    with pytest.raises(MeasureError, match="no run of 4"):
        measure.strobe_train(at, np.array([1, 1, -1, -1, 1, 1]), 4, ui)
    with pytest.raises(MeasureError, match="no run of 4"):
        measure.strobe_train(np.arange(6) * 2 * ui, np.array([1, -1] * 3), 4, ui)
    train, _ = measure.strobe_train(at, np.array([1, -1] * 3), 6, ui)
    assert train.size == 6
