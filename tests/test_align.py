import numpy as np
import pytest

from lyspod.align import AlignError, bit_index, choose_code, data_latency, decisions, received_stream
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


def test_bit_index_maps_edges():
    index = bit_index([1e-9 + 0.5 * UI + 200e-12, 1e-9 + 3.5 * UI + 200e-12], 1e-9, 0.5 * UI + 200e-12, UI)
    assert list(index) == [0, 3]
    with pytest.raises(AlignError):
        bit_index([1e-9 + 200e-12 + UI], 1e-9, 0.5 * UI + 200e-12, UI)


def square(time, first_rise, period, edge=10e-12):
    # 0 to 1 V square wave with linear edges, rising at first_rise + n*period
    phase = (time - first_rise) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return np.where(phase < period / 2, rise, 1 - fall)


def flop_output(time, sent, centre, ui, parity):
    # inverted bit, changing 30 ps after the capture edge one UI after each decision
    value = np.ones_like(time)
    for k in range(parity, len(sent), 2):
        start = centre + (k + 1) * ui + 30e-12
        value[time >= start] = 1 - sent[k]
    return value


def sampled_lane(stop=8e-9, t_first=1e-9, latency=300e-12):
    # even sampler on clk, its flip-flop on clkb, bit k centred at t_first + latency + k*UI
    sent = prbs7(40)
    time = np.arange(0, stop, 1e-12)
    centre = t_first + latency
    clk = square(time, centre, 2 * UI)
    clkb = square(time, centre + UI, 2 * UI)
    return sent, time, clk, clkb, flop_output(time, sent, centre, UI, 0)


def test_decisions_read_the_even_bits():
    sent, time, clk, clkb, qn = sampled_lane()
    found = decisions(time, clk, clkb, qn, 0.5, 1e-9, 300e-12, UI, 4, 30)
    assert sorted(found) == list(range(4, 30, 2))
    assert all(found[k] == sent[k] for k in found)


def test_decisions_from_the_wrong_clock_are_wrong():
    sent, time, clk, clkb, qn = sampled_lane()
    found = decisions(time, clkb, clk, qn, 0.5, 1e-9, 300e-12, UI, 4, 30)
    assert sorted(found) == list(range(5, 30, 2))
    assert sum(found[k] != sent[k] for k in found) > 2


def test_decisions_fail_without_capture_or_on_a_boundary():
    sent, time, clk, clkb, qn = sampled_lane(stop=5e-9)
    with pytest.raises(AlignError):
        decisions(time, clk, np.zeros_like(time), qn, 0.5, 1e-9, 300e-12, UI, 4, 20)
    with pytest.raises(AlignError):
        decisions(time, clk, clkb, qn, 0.5, 1e-9, 300e-12 + UI / 2, UI, 4, 20)


def test_received_stream_counts_missing_as_wrong():
    sent = [0, 1, 1, 0, 1]
    stream, missing = received_stream({1: 1, 2: 0, 4: 1}, sent, 1, 5)
    assert missing == 1
    assert stream == [1, 0, 1, 1]
