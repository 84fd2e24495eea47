import numpy as np
import pytest

from lyspod.bits import compare, crossings, longest_run, prbs7, sample
from lyspod.errors import MeasureError

PERIOD = 250e-12
EDGE = 20e-12
FIRST_RISE = 20e-12
FIRST_FALL = 145e-12
HIGH = 0.7


@pytest.fixture
def square():
    # 0.7 ps grid, so no crossing lands on a sample
    time = np.arange(0, 4 * PERIOD, 0.7e-12)
    phase = np.mod(time, PERIOD)
    rising = np.clip((phase - FIRST_RISE) / EDGE, 0, 1)
    falling = np.clip((phase - FIRST_FALL) / EDGE, 0, 1)
    return time, HIGH * (rising - falling)


# CROSSINGS

def test_crossings_at_midpoint(square):
    periods = PERIOD * np.arange(4)
    rise = crossings(*square, HIGH / 2, "rise")
    fall = crossings(*square, HIGH / 2, "fall")
    assert np.allclose(rise, FIRST_RISE + EDGE / 2 + periods, rtol=0, atol=0.1e-12)
    assert np.allclose(fall, FIRST_FALL + EDGE / 2 + periods, rtol=0, atol=0.1e-12)


def test_crossings_off_midpoint(square):
    # a low level is crossed early on the rise and late on the fall
    rise = crossings(*square, HIGH / 4, "rise")
    fall = crossings(*square, HIGH / 4, "fall")
    assert np.allclose(rise[:2], [FIRST_RISE + 5e-12, FIRST_RISE + PERIOD + 5e-12],
                       rtol=0, atol=0.1e-12)
    assert np.allclose(fall[:2], [FIRST_FALL + 15e-12, FIRST_FALL + PERIOD + 15e-12],
                       rtol=0, atol=0.1e-12)


def test_crossings_garbled(square):
    time, value = square
    with pytest.raises(MeasureError, match="equal length"):
        crossings(time[:-1], value, 0.35, "rise")
    with pytest.raises(MeasureError, match="strictly increasing"):
        crossings(time[::-1], value, 0.35, "rise")
    with pytest.raises(MeasureError, match="not finite"):
        crossings(time, np.where(time > 1e-10, np.nan, value), 0.35, "rise")
    with pytest.raises(MeasureError, match="'rise' or 'fall'"):
        crossings(time, value, 0.35, "up")


# SAMPLING

def test_sample_levels(square):
    times = FIRST_FALL - 60e-12 + PERIOD / 2 * np.arange(8)
    assert sample(*square, times, HIGH / 2).tolist() == [1, 0] * 4


def test_sample_outside_waveform(square):
    with pytest.raises(MeasureError, match="outside the waveform"):
        sample(*square, [10e-12, 5 * PERIOD], HIGH / 2)


# COMPARISON

def test_prbs7_sequence():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert longest_run(bits[:127]) == 7


def test_prbs7_bad_seed():
    with pytest.raises(MeasureError, match="seed"):
        prbs7(10, seed=0)


def test_one_planted_error():
    sent = prbs7(200)
    received = sent[9:9 + 150].copy()
    received[40] ^= 1
    assert compare(received, sent, 9, 127) == (150, 1)


def test_negative_offset():
    sent = prbs7(140)
    received = np.concatenate(([1, 1, 1], sent))
    assert compare(received, sent, -3, 127) == (140, 0)


def test_receiver_stuck_low():
    sent = prbs7(127)
    assert compare(np.zeros(127, dtype=int), sent, 0, 127) == (127, 64)


def test_offset_off_by_one():
    sent = prbs7(300)
    received = sent[5:5 + 127]
    assert compare(received, sent, 5, 127) == (127, 0)
    assert compare(received, sent, 6, 127) == (127, 64)
    assert compare(received, sent, 4, 127) == (127, 64)


def test_too_few_compared():
    sent = prbs7(130)
    with pytest.raises(MeasureError, match="only 120 bits"):
        compare(sent[10:], sent, 10, 127)
    with pytest.raises(MeasureError, match="only 0 bits"):
        compare([], sent, 0, 127)


def test_compare_garbled():
    sent = prbs7(130)
    with pytest.raises(MeasureError, match="other than 0 or 1"):
        compare(np.where(sent == 1, 0.7, 0.0), sent, 0, 127)
    with pytest.raises(MeasureError, match="whole number"):
        compare(sent, sent, 0.5, 127)
    with pytest.raises(MeasureError, match="minimum"):
        compare(sent, sent, 0, 0)


# RUNS

def test_longest_run():
    assert longest_run([0, 0, 1, 1, 1, 0]) == 3
    assert longest_run([1, 0, 0, 0, 0, 1, 1]) == 4
    assert longest_run([1]) == 1


def test_longest_run_garbled():
    with pytest.raises(MeasureError, match="no bits"):
        longest_run([])
    with pytest.raises(MeasureError, match="other than 0 or 1"):
        longest_run([0, 1, 2])
