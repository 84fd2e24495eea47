import numpy as np
import pytest

from lyspod.align import (AlignError, Decision, burst_decisions, burst_stream, capture_slack, choose_code,
                          data_latency, duty_error, edge_latency, gated_decisions, pulse_widths, sampler_offsets,
                          setup_from_pushout)
from lyspod.errors import MeasureError

UI = 125e-12


def prbs7(count, state=0x7F):
    out = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return np.array(out)


def nrz(bits, t_first, lag, amplitude=0.1, edge=0.3, dt=1e-12):
    # ideal NRZ with linear edges, delayed by lag, centred on zero
    time = np.arange(0, t_first + (len(bits) + 4) * UI + lag, dt)
    level = np.zeros_like(time)
    for k, b in enumerate(bits):
        start = t_first + k * UI + lag
        level[time >= start] = (2 * b - 1) * amplitude
    # smooth the steps with a moving average one edge long
    width = max(1, int(edge * UI / dt))
    kernel = np.ones(width) / width
    level = np.convolve(level, kernel, mode="same")
    return time, level


def test_latency_known_lag():
    bits = prbs7(64)
    time, value = nrz(bits, 1e-9, 237e-12)
    # the centre of each bit sits half a UI after its start
    lag = data_latency(time, value, UI, 1e-9, bits, 0.0, 600e-12)
    assert abs(lag - (237e-12 + UI / 2)) < 3e-12


def test_latency_ignores_amplitude():
    bits = prbs7(64)
    time, value = nrz(bits, 1e-9, 100e-12)
    first = data_latency(time, value, UI, 1e-9, bits, 0.0, 600e-12)
    second = data_latency(time, 2 * value, UI, 1e-9, bits, 0.0, 600e-12)
    assert abs(first - second) < 1e-12


def test_latency_one_bit_later_is_seen():
    bits = prbs7(64)
    time, value = nrz(bits, 1e-9, 100e-12)
    later_time, later_value = nrz(bits, 1e-9, 100e-12 + UI)
    first = data_latency(time, value, UI, 1e-9, bits, 0.0, 600e-12)
    second = data_latency(later_time, later_value, UI, 1e-9, bits, 0.0, 600e-12)
    assert abs(second - first - UI) < 3e-12


def test_latency_inverted_node_raises():
    bits = prbs7(64)
    time, value = nrz(bits, 1e-9, 100e-12)
    with pytest.raises(AlignError):
        data_latency(time, -value, UI, 1e-9, bits, 0.0, 150e-12)


def test_latency_garbled_input_raises():
    bits = prbs7(32)
    time, value = nrz(bits, 1e-9, 100e-12)
    with pytest.raises(MeasureError):
        data_latency(time[:-1], value, UI, 1e-9, bits, 0.0, 600e-12)
    with pytest.raises(MeasureError):
        data_latency(time[::-1], value, UI, 1e-9, bits, 0.0, 600e-12)
    with pytest.raises(AlignError):
        data_latency(time, value, UI, 1e-9, [0, 2, 1], 0.0, 600e-12)
    with pytest.raises(AlignError):
        data_latency(time, value, UI, 1e-9, [], 0.0, 600e-12)


def test_choose_code_hits_centre():
    # 2 ps a code from 300 ps; centre at 1000 ps plus any multiple of a UI
    code, error = choose_code(300e-12, 300e-12 + 127 * 2e-12, 1000e-12, UI)
    edge = 300e-12 + code * 2e-12
    assert abs(error) <= 1e-12
    assert abs(((edge - 1000e-12) / UI) - round((edge - 1000e-12) / UI)) < 0.01
    # two windows fit in 254 ps: the one nearer mid-range is taken
    assert abs(code - 63.5) < UI / 2e-12 / 2 + 1


def test_choose_code_prefers_given_code_in_both_orders():
    low, _ = choose_code(0.0, 127 * 2e-12, 10e-12, UI, prefer=0)
    high, _ = choose_code(0.0, 127 * 2e-12, 10e-12, UI, prefer=127)
    assert low == 5
    assert high in (67, 68)
    assert low < high


def test_choose_code_rejects_falling_delay():
    with pytest.raises(AlignError):
        choose_code(300e-12, 200e-12, 0.0, UI)


def square(time, first_rise, period, high=None, edge=10e-12):
    # 0 to 1 V clock with linear edges, rising at first_rise + n*period, low before it
    high = period / 2 if high is None else high
    phase = (time - first_rise) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return np.where(time < first_rise, 0.0, np.where(phase < high, rise, 1 - fall))


def test_edge_latency_known_delay():
    bits = prbs7(48)
    time, value = nrz(bits, 1e-9, 87e-12, amplitude=0.35, edge=0.1)
    latency = edge_latency(time, value + 0.35, 0.35, 1e-9, UI, bits, first_bit=2)
    assert abs(latency - 87e-12) < 2e-12
    later = edge_latency(time + UI, value + 0.35, 0.35, 1e-9, UI, bits, first_bit=2)
    assert abs(later - latency - UI) < 2e-12


def test_edge_latency_other_bits_raise():
    bits = prbs7(48)
    time, value = nrz(bits, 1e-9, 87e-12, amplitude=0.35, edge=0.1)
    other = np.roll(bits, 5)
    with pytest.raises(AlignError):
        edge_latency(time, value + 0.35, 0.35, 1e-9, UI, other, first_bit=2)
    with pytest.raises(MeasureError):
        edge_latency(time, value[:-3], 0.35, 1e-9, UI, bits)


def gated_lane(sent, t_open=1e-9, t_clock=1.6e-9, stop=None, clkb_idle_high=True):
    # clk rises at t_clock + 2k UI, clkb a UI later; each flip-flop output holds the
    # inverted decision from 30 ps after its capture edge
    stop = t_clock + (len(sent) + 4) * UI if stop is None else stop
    time = np.arange(0, stop, 1e-12)
    clk = square(time, t_clock, 2 * UI)
    clkb = square(time, t_clock + UI, 2 * UI)
    if clkb_idle_high:
        clkb[(time > 0.2e-9) & (time < t_clock + UI)] = 1.0
        clkb[(time >= t_clock) & (time < t_clock + UI)] = np.clip(1 - (time[(time >= t_clock) & (time < t_clock + UI)] - t_clock) / 10e-12, 0, 1)
    qn = {0: np.ones_like(time), 1: np.ones_like(time)}
    for k, bit in enumerate(sent):
        capture = t_clock + (k + 1) * UI
        qn[k % 2][time >= capture + 30e-12] = 1 - bit
    return time, clk, clkb, qn[0], qn[1]


def test_gated_decisions_number_from_the_gate():
    sent = list(prbs7(24))
    time, clk, clkb, qn_even, qn_odd = gated_lane(sent)
    found = gated_decisions(time, clk, clkb, qn_even, qn_odd, 0.5, 1e-9, UI)
    assert found[0].sampler == "even" and abs(found[0].time - 1.6e-9 - 5e-12) < 1e-12
    assert [d.sampler for d in found[:4]] == ["even", "odd", "even", "odd"]
    taken = burst_decisions(found, 3, 16)
    stream, missing = burst_stream(taken, sent[3:19])
    assert missing == 0 and stream == sent[3:19]
    shifted, _ = burst_stream(burst_decisions(found, 4, 16), sent[3:19])
    assert sum(a != b for a, b in zip(shifted, sent[3:19])) > 3


def test_gated_decisions_skip_edges_before_the_gate():
    sent = list(prbs7(24))
    time, clk, clkb, qn_even, qn_odd = gated_lane(sent)
    early = gated_decisions(time, clk, clkb, qn_even, qn_odd, 0.5, 0.1e-9, UI)
    late = gated_decisions(time, clk, clkb, qn_even, qn_odd, 0.5, 1e-9, UI)
    assert early[0].sampler == "odd" and len(early) == len(late) + 1
    assert early[1:] == late


def test_missing_decisions_count_as_wrong():
    sent = list(prbs7(24))
    time, clk, clkb, qn_even, qn_odd = gated_lane(sent, stop=1.6e-9 + 14.5 * UI)
    found = gated_decisions(time, clk, clkb, qn_even, qn_odd, 0.5, 1e-9, UI)
    taken = burst_decisions(found, 0, 20)
    stream, missing = burst_stream(taken, sent[:20])
    assert missing == 20 - sum(d is not None for d in taken) and missing >= 6
    assert all(stream[k] != sent[k] for k in range(20) if taken[k] is None)
    with pytest.raises(AlignError):
        burst_decisions(found, -1, 20)
    with pytest.raises(AlignError):
        burst_stream(taken, sent[:19])


def decision(time, sampler, capture=None, value=1):
    return Decision(time, sampler, time + UI / 2 if capture is None else capture, value)


def test_sampler_offsets_signed():
    centres = 2e-9 + np.arange(6) * UI
    taken = [decision(c + (10e-12 if k % 2 == 0 else -6e-12), "even" if k % 2 == 0 else "odd")
             for k, c in enumerate(centres)]
    offsets = sampler_offsets(taken, centres)
    assert abs(offsets["even"] - 10e-12) < 1e-15
    assert abs(offsets["odd"] + 6e-12) < 1e-15
    taken[2] = None
    assert abs(sampler_offsets(taken, centres)["even"] - 10e-12) < 1e-15
    with pytest.raises(AlignError):
        sampler_offsets(taken[:5], centres)
    with pytest.raises(AlignError):
        sampler_offsets([d for d in taken if d is None or d.sampler == "even"] + [None] * 3, centres)


def test_sampler_offsets_at_the_sampling_instant():
    centres = 2e-9 + np.arange(6) * UI
    taken = [decision(c + (3e-12 if k % 2 == 0 else -8e-12), "even" if k % 2 == 0 else "odd")
             for k, c in enumerate(centres)]
    offsets = sampler_offsets(taken, centres, 4e-12)
    assert abs(offsets["even"] - 7e-12) < 1e-15
    assert abs(offsets["odd"] + 4e-12) < 1e-15
    on_centre = [decision(c - 4e-12, "even" if k % 2 == 0 else "odd") for k, c in enumerate(centres)]
    assert max(abs(v) for v in sampler_offsets(on_centre, centres, 4e-12).values()) < 1e-15


@pytest.mark.parametrize("tsample", [-1e-12, float("nan"), 80e-12, "3e-12", None])
def test_sampler_offsets_with_a_garbled_sampling_instant_fail(tsample):
    centres = 2e-9 + np.arange(2) * UI
    taken = [decision(centres[0], "even"), decision(centres[1], "odd")]
    with pytest.raises(AlignError):
        sampler_offsets(taken, centres, tsample)


def test_pulse_widths_high_and_low():
    time = np.arange(0, 3e-9, 0.5e-12)
    clock = square(time, 0.5e-9, 250e-12, high=140e-12)
    high, low = pulse_widths(time, clock, 0.5, 0.6e-9, 2.6e-9)
    assert abs(high - 140e-12) < 1e-12 and abs(low - 110e-12) < 1e-12
    high, low = pulse_widths(time, 1 - clock, 0.5, 0.6e-9, 2.6e-9)
    assert abs(high - 110e-12) < 1e-12 and abs(low - 140e-12) < 1e-12


def test_pulse_widths_worst_in_both_orders():
    time = np.arange(0, 2e-9, 0.5e-12)
    first = np.where(time < 1e-9, square(time, 0.25e-9, 250e-12, high=150e-12),
                     square(time, 0.25e-9, 250e-12, high=130e-12))
    second = np.where(time < 1e-9, square(time, 0.25e-9, 250e-12, high=130e-12),
                      square(time, 0.25e-9, 250e-12, high=150e-12))
    for clock in (first, second):
        high, low = pulse_widths(time, clock, 0.5, 0.2e-9, 1.9e-9)
        assert abs(high - 130e-12) < 1e-12 and abs(low - 100e-12) < 1e-12
    with pytest.raises(AlignError):
        pulse_widths(time, np.zeros_like(time), 0.5, 0.2e-9, 1.9e-9)


def test_duty_error_known_answer():
    time = np.arange(0, 3e-9, 0.5e-12)
    clk = square(time, 0.5e-9, 250e-12, high=133e-12)
    widths = pulse_widths(time, clk, 0.5, 0.6e-9, 2.6e-9)
    assert duty_error([widths]) == pytest.approx(8e-12, abs=0.5e-12)


def test_duty_error_takes_the_worse_clock_in_both_orders():
    time = np.arange(0, 3e-9, 0.5e-12)
    clk = pulse_widths(time, square(time, 0.5e-9, 250e-12, high=130e-12), 0.5, 0.6e-9, 2.6e-9)
    clkb = pulse_widths(time, square(time, 0.5e-9, 250e-12, high=116e-12), 0.5, 0.6e-9, 2.6e-9)
    assert duty_error([clk, clkb]) == pytest.approx(9e-12, abs=0.5e-12)
    assert duty_error([clkb, clk]) == pytest.approx(9e-12, abs=0.5e-12)
    assert duty_error(zip((130e-12, 116e-12), (120e-12, 134e-12))) == pytest.approx(9e-12)


@pytest.mark.parametrize("widths", [[], [(125e-12,)], [(125e-12, float("nan"))], [(130e-12, -120e-12)],
                                    [("high", "low")], [None]])
def test_duty_error_without_two_times_a_clock_fails(widths):
    with pytest.raises(AlignError):
        duty_error(widths)


def q_wave(time, moves):
    # sampler output toggling at the given instants, 10 ps edges
    value = np.zeros_like(time)
    for at in moves:
        value = np.where(time >= at, 1 - value, value)
    return np.convolve(value, np.ones(20) / 20, mode="same")


def test_capture_slack_known_answer():
    time = np.arange(0, 2e-9, 0.5e-12)
    fires = [0.5e-9, 0.75e-9]
    q = q_wave(time, [0.5e-9 + 40e-12, 0.75e-9 + 25e-12])
    taken = [decision(t, "even", capture=t + 62.5e-12) for t in fires]
    slack = capture_slack(time, q, taken, 0.5, 10e-12)
    assert abs(slack - 12.5e-12) < 1e-12
    q_swapped = q_wave(time, [0.5e-9 + 25e-12, 0.75e-9 + 40e-12])
    assert abs(capture_slack(time, q_swapped, taken, 0.5, 10e-12) - 12.5e-12) < 1e-12
    late = q_wave(time, [0.5e-9 + 80e-12])
    assert abs(capture_slack(time, late, taken[:1], 0.5, 10e-12) + 27.5e-12) < 1e-12


def test_capture_slack_needs_a_moving_output():
    time = np.arange(0, 2e-9, 0.5e-12)
    taken = [decision(0.5e-9, "even", capture=0.5625e-9)]
    with pytest.raises(AlignError):
        capture_slack(time, np.zeros_like(time), taken, 0.5, 10e-12)
    with pytest.raises(AlignError):
        capture_slack(time, q_wave(time, [0.54e-9]), taken, 0.5, float("nan"))


def flop_outputs(time, edge, offsets, delay):
    # output falling at edge + delay(offset), or staying high when the data came too late
    outputs = []
    for offset in offsets:
        d = delay(offset)
        out = np.ones_like(time)
        if np.isfinite(d):
            out[time >= edge + d] = 0.0
        outputs.append(np.convolve(out, np.ones(10) / 10, mode="same"))
    return outputs


def test_setup_from_pushout_known_answer():
    time = np.arange(0, 1e-9, 0.5e-12)
    clock = square(time, 0.5e-9, 1e-9, high=0.3e-9, edge=1e-12)
    offsets = np.arange(-10e-12, 62e-12, 4e-12)
    delay = lambda s: np.inf if s < 6e-12 else 30e-12 + max(0.0, 20e-12 - s) * 2
    outputs = flop_outputs(time, 0.5e-9, offsets, delay)
    setup = setup_from_pushout(time, clock, outputs, offsets, 0.5, 0.4e-9, 0)
    assert abs(setup - 18.5e-12) < 0.6e-12
    with pytest.raises(AlignError):
        setup_from_pushout(time, clock, outputs[::-1], offsets[::-1], 0.5, 0.4e-9, 0)
    with pytest.raises(AlignError):
        setup_from_pushout(time, clock, flop_outputs(time, 0.5e-9, offsets, lambda s: 30e-12), offsets, 0.5,
                           0.4e-9, 0)
