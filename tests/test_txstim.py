import re

import numpy as np
import pytest

from lyspod.txstim import TxStimError, crossings, energy_per_bit, latch_margin, read_serial, tx_stimulus

UI = 125e-12
PATTERN = [
    [1, 0, 0, 0, 0, 0, 0, 1],
    [0, 1, 0, 0, 0, 0, 0, 1],
    [1, 1, 0, 0, 0, 0, 0, 0],
]


def source_points(lines, name):
    line = next(text for text in lines if text.startswith(f"Vtx_{name} "))
    body = re.search(r"PWL\((.*)\)", line).group(1).split()
    values = [float(v[:-1]) * 1e-12 if v.endswith("p") else float(v) for v in body]
    return list(zip(values[0::2], values[1::2]))


def edges(points):
    """(mid-swing time, new level) of each ramp in a PWL."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            found.append((round((t0 + t1) / 2 * 1e12, 3), v1, round((t1 - t0) * 1e12, 3)))
    return found


# edges worked out by hand for start = 200 ps and delay = 40 ps at 0.7 V
D0_EDGES = [(240.0, 0.7, 20.0), (1240.0, 0.0, 20.0), (2240.0, 0.7, 20.0)]
D1_EDGES = [(1240.0, 0.7, 20.0)]
D7_EDGES = [(240.0, 0.7, 20.0), (2240.0, 0.0, 20.0)]


def stimulus(cycles=PATTERN, start=200e-12):
    return tx_stimulus(cycles, start, "vbench", high=0.7)


def test_data_edges_known_pattern():
    lines, _ = stimulus()
    assert edges(source_points(lines, "d0")) == D0_EDGES
    assert edges(source_points(lines, "d1")) == D1_EDGES
    assert edges(source_points(lines, "d7")) == D7_EDGES
    assert edges(source_points(lines, "d2")) == []
    assert source_points(lines, "d0")[0] == (0.0, 0.0)


def test_half_cycle_shift_is_caught():
    lines, _ = stimulus(start=700e-12)
    assert edges(source_points(lines, "d0")) != D0_EDGES


def test_one_cycle_shift_is_caught():
    lines, _ = stimulus(cycles=[[0] * 8] + PATTERN)
    assert edges(source_points(lines, "d0")) != D0_EDGES


def test_one_bit_shift_is_caught():
    shifted = [cycle[1:] + cycle[:1] for cycle in PATTERN]
    lines, _ = stimulus(cycles=shifted)
    assert edges(source_points(lines, "d0")) != D0_EDGES


def test_clock_sources_and_cells():
    lines, cells = stimulus()
    pulses = {}
    for text in lines:
        found = re.match(r"Vtx_(ck\d) \S+ 0 PULSE\((.*)\)", text)
        if found:
            pulses[found.group(1)] = [float(v[:-1]) if v.endswith("p") else float(v)
                                      for v in found.group(2).split()]
    # low, high, delay, rise, fall, width, period in ps
    assert pulses["ck1"] == [0, 0.7, 190, 20, 20, 480, 1000]
    assert pulses["ck2"] == [0, 0.7, 190, 20, 20, 230, 500]
    assert pulses["ck4"] == [0, 0.7, 190, 20, 20, 105, 250]
    assert any(text.split()[-2:] == ["ck4", "INVx2_ASAP7_75t_L"] for text in lines)
    assert any(text.split()[-2:] == ["d5", "BUFx2_ASAP7_75t_L"] for text in lines)
    assert sorted(cells) == ["BUFx2_ASAP7_75t_L", "INVx2_ASAP7_75t_L"]


def test_bad_cycles_fail():
    with pytest.raises(TxStimError, match="cycle 1"):
        tx_stimulus([[0] * 8, [0, 1, 2, 0, 0, 0, 0, 0]], 200e-12, "vbench")
    with pytest.raises(TxStimError, match="no cycles"):
        tx_stimulus([], 200e-12, "vbench")


# SERIAL OUTPUT

def serial_wave(bits, first, even_extra=0.0, rise_late=0.0, edge=20e-12):
    """Output swing 0..0.7 V; bit k starts at first + k*UI. Bits with even k are even_extra wider
    than UI and the others even_extra narrower."""
    points = [(0.0, 0.7 * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        at = first + k * UI + (even_extra / 2 if k % 2 else -even_extra / 2)
        if bits[k]:
            at += rise_late
        points.append((at - edge / 2, 0.7 * bits[k - 1]))
        points.append((at + edge / 2, 0.7 * bits[k]))
    end = first + (len(bits) + 2) * UI
    points.append((end, 0.7 * bits[-1]))
    time = np.arange(0, end, 0.5e-12)
    return time, np.interp(time, *zip(*points))


def prbs_cycles(count):
    state, bits = 0x5A, []
    for _ in range(8 * count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return [bits[8 * i:8 * i + 8] for i in range(count)]


CYCLES = prbs_cycles(5)
LAUNCH = 0.3e-9 + np.arange(5) * 1e-9
LATENCY = 600e-12  # ck1 edge to the centre of d0


def flat(cycles):
    return [bit for cycle in cycles for bit in cycle]


def test_read_serial_known_answer():
    time, wave = serial_wave([0] * 4 + flat(CYCLES), LAUNCH[0] + LATENCY - 4.5 * UI)
    result = read_serial(time, wave, 0.35, LAUNCH, CYCLES)
    assert result["wrong_bits"] == 0
    assert result["bits"] == 40
    assert result["latency"] == pytest.approx(LATENCY, abs=0.5e-12)
    assert abs(result["width_error"]) < 0.5e-12
    assert abs(result["rise_fall"]) < 0.5e-12


def test_read_serial_sees_one_bit_later():
    time, wave = serial_wave([0] * 5 + flat(CYCLES), LAUNCH[0] + LATENCY - 4.5 * UI)
    result = read_serial(time, wave, 0.35, LAUNCH, CYCLES)
    assert result["latency"] == pytest.approx(LATENCY + UI, abs=0.5e-12)


def test_read_serial_counts_wrong_bits():
    sent = flat(CYCLES)
    broken = list(sent)
    broken[13] ^= 1
    time, wave = serial_wave([0] * 4 + broken, LAUNCH[0] + LATENCY - 4.5 * UI)
    assert read_serial(time, wave, 0.35, LAUNCH, CYCLES)["wrong_bits"] == 1

    swapped = [cycle[1::-1] + cycle[2:] for cycle in CYCLES]
    time, wave = serial_wave([0] * 4 + flat(swapped), LAUNCH[0] + LATENCY - 4.5 * UI)
    assert read_serial(time, wave, 0.35, LAUNCH, CYCLES)["wrong_bits"] > 0


@pytest.mark.parametrize("extra", [8e-12, -8e-12])
def test_read_serial_even_odd_sign(extra):
    time, wave = serial_wave([0] * 4 + flat(CYCLES), LAUNCH[0] + LATENCY - 4.5 * UI, even_extra=extra)
    result = read_serial(time, wave, 0.35, LAUNCH, CYCLES)
    assert result["width_error"] == pytest.approx(2 * extra, abs=0.5e-12)
    assert result["wrong_bits"] == 0


@pytest.mark.parametrize("late", [4e-12, -4e-12])
def test_read_serial_rise_fall_sign(late):
    time, wave = serial_wave([0] * 4 + flat(CYCLES), LAUNCH[0] + LATENCY - 4.5 * UI, rise_late=late)
    result = read_serial(time, wave, 0.35, LAUNCH, CYCLES)
    assert result["rise_fall"] == pytest.approx(late, abs=0.5e-12)


def test_read_serial_bad_input_fails():
    time, wave = serial_wave([0] * 4 + flat(CYCLES), LAUNCH[0] + LATENCY - 4.5 * UI)
    with pytest.raises(TxStimError, match="strictly increasing"):
        read_serial(time[::-1], wave, 0.35, LAUNCH, CYCLES)
    with pytest.raises(TxStimError, match="transitions"):
        read_serial(time, np.zeros_like(wave), 0.35, LAUNCH, CYCLES)
    with pytest.raises(TxStimError, match="launch edges"):
        read_serial(time, wave, 0.35, LAUNCH[:2], CYCLES)
    with pytest.raises(TxStimError, match="does not cover"):
        read_serial(time[: time.size // 2], wave[: time.size // 2], 0.35, LAUNCH, CYCLES)


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    at, direction = crossings(time, np.array([0.0, 1.0, 1.0, 0.0]), 0.5)
    assert at.tolist() == [0.5, 2.5]
    assert direction.tolist() == [1, -1]


def test_latch_margin_known_answer():
    time = np.arange(0, 2000e-12, 1e-12)
    clock = np.where((time % 500e-12) < 250e-12, 0.7, 0.0)  # closes at 250, 750, ...
    data = np.where((time >= 200e-12) & (time < 790e-12), 0.7, 0.0)
    setup, hold = latch_margin(time, data, clock, 0.35)
    assert setup == pytest.approx(50e-12, abs=1.5e-12)
    assert hold == pytest.approx(40e-12, abs=1.5e-12)
    # the same edges in the other order
    late = np.where((time >= 290e-12) & (time < 710e-12), 0.7, 0.0)
    setup, hold = latch_margin(time, late, clock, 0.35)
    assert setup == pytest.approx(40e-12, abs=1.5e-12)
    assert hold == pytest.approx(40e-12, abs=1.5e-12)
    with pytest.raises(TxStimError, match="closing edge"):
        latch_margin(time, data, clock, 0.35, after=3e-9)


def test_energy_per_bit_known_answer():
    time = np.arange(0, 2e-9, 1e-12)
    current = np.where(time < 1e-9, 1e-3, 3e-3)
    # 1 mA for 0.5 ns and 3 mA for 0.5 ns at 0.7 V over 8 bits
    energy = energy_per_bit(time, current, 0.7, 0.5e-9, 1.5e-9, 8)
    assert energy == pytest.approx(0.7 * 2e-12 / 8, rel=0.01)
    assert energy_per_bit(time, current, 0.7, 1.0e-9, 1.5e-9, 4) == pytest.approx(0.7 * 1.5e-12 / 4, rel=0.01)
    with pytest.raises(TxStimError, match="outside"):
        energy_per_bit(time, current, 0.7, 1.5e-9, 2.5e-9, 8)
