import numpy as np
import pytest

from lyspod.bits import prbs7
from lyspod.errors import MeasureError
from lyspod.eye import eye_from_bits

UI = 125e-12
T0 = 1e-9
AMPLITUDE = 0.2
EDGE = 0.2   # UI, linear
LATE = 0.25  # UI, delay of an edge that follows two or more equal bits
BITS = prbs7(127)


def nrz(bits, amplitude=AMPLITUDE):
    """Edges that follow a run are late, so the eye is 1 - LATE wide."""
    knots = [(0.0, -amplitude / 2)]
    previous, run = 0, 2
    for index, bit in enumerate(bits):
        start = T0 + index * UI
        if bit != previous:
            delay = LATE if run >= 2 else 0.0
            knots.append((start + delay * UI, (previous - 0.5) * amplitude))
            knots.append((start + (delay + EDGE) * UI, (bit - 0.5) * amplitude))
            run = 1
        else:
            run += 1
        previous = bit
    knots.append((T0 + (len(bits) + 1) * UI, (previous - 0.5) * amplitude))
    knot_time, knot_value = np.array(knots).T
    time = np.union1d(knot_time, np.arange(0, knot_time[-1], UI / 64))
    return time, np.interp(time, knot_time, knot_value)


@pytest.fixture
def wave():
    return nrz(BITS)


# KNOWN EYES

def test_known_eye(wave):
    eye = eye_from_bits(*wave, UI, T0, BITS)
    assert eye.height == pytest.approx(AMPLITUDE, rel=0.01)
    assert eye.width == pytest.approx(1 - LATE, abs=0.01)
    assert eye.centre_phase == pytest.approx((LATE + 0.1 + 1.1) / 2, abs=0.01)
    assert eye.centre_height == pytest.approx(AMPLITUDE, rel=0.01)
    assert LATE + EDGE - 0.01 <= eye.phase <= 1.0 + 0.01
    assert eye.intervals == 127


def test_double_amplitude():
    single = eye_from_bits(*nrz(BITS), UI, T0, BITS)
    double = eye_from_bits(*nrz(BITS, 2 * AMPLITUDE), UI, T0, BITS)
    assert double.height == pytest.approx(2 * single.height, rel=1e-6)
    assert double.width == pytest.approx(single.width, abs=1e-6)


def test_threshold_off_centre(wave):
    # at a quarter of the swing above the middle the eye is 0.1 UI narrower
    eye = eye_from_bits(*wave, UI, T0, BITS, threshold=AMPLITUDE / 4)
    assert eye.height == pytest.approx(AMPLITUDE, rel=0.01)
    assert eye.width == pytest.approx(0.9 - LATE, abs=0.01)


def test_threshold_outside_eye(wave):
    eye = eye_from_bits(*wave, UI, T0, BITS, threshold=0.6 * AMPLITUDE)
    assert eye.height == pytest.approx(AMPLITUDE, rel=0.01)
    assert eye.width == 0.0


@pytest.mark.parametrize("shift", [-0.3, 0.3])
def test_alignment_tolerance(wave, shift):
    eye = eye_from_bits(*wave, UI, T0 + shift * UI, BITS)
    assert eye.height == pytest.approx(AMPLITUDE, rel=0.01)
    assert eye.width == pytest.approx(1 - LATE, abs=0.01)
    assert eye.centre_phase == pytest.approx((LATE + 1.2) / 2 - shift, abs=0.01)


def test_intervals_past_the_end(wave):
    bits = np.concatenate((BITS, prbs7(40, seed=0x15)))
    eye = eye_from_bits(*wave, UI, T0, bits)
    assert eye.intervals == 127
    assert eye.width == pytest.approx(1 - LATE, abs=0.01)


# CLOSED EYES

def test_inverted(wave):
    time, value = wave
    eye = eye_from_bits(time, -value, UI, T0, BITS)
    assert eye.height <= 0
    assert eye.width == 0.0


def test_constant(wave):
    time, _ = wave
    eye = eye_from_bits(time, np.full(time.size, 0.45), UI, T0, BITS)
    assert eye.height <= 0
    assert eye.width == 0.0


# GARBLED INPUT

def test_unequal_lengths(wave):
    time, value = wave
    with pytest.raises(MeasureError, match="equal length"):
        eye_from_bits(time, value[:-1], UI, T0, BITS)


def test_time_not_increasing(wave):
    time, value = wave
    time = time.copy()
    time[50] = time[49]
    with pytest.raises(MeasureError, match="strictly increasing"):
        eye_from_bits(time, value, UI, T0, BITS)


def test_no_complete_interval(wave):
    with pytest.raises(MeasureError, match="no complete unit interval"):
        eye_from_bits(*wave, UI, 1e-6, BITS)


def test_one_kind_of_bit(wave):
    with pytest.raises(MeasureError, match="both ones and zeros"):
        eye_from_bits(*wave, UI, T0, np.ones(127, dtype=int))


def test_alignment_off_by_one_interval(wave):
    with pytest.raises(MeasureError, match="end of the phase scan"):
        eye_from_bits(*wave, UI, T0 + UI, BITS)


def test_bad_unit_interval(wave):
    with pytest.raises(MeasureError, match="unit interval"):
        eye_from_bits(*wave, -UI, T0, BITS)
