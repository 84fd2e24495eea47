import numpy as np
import pytest

from lyspod.energy import energy, per_bit
from lyspod.errors import MeasureError

TIME = np.linspace(0, 2e-9, 41)  # 50 ps steps


# ENERGY OVER A WINDOW

def test_constant_supply():
    current = np.full(TIME.size, 1e-3)
    assert energy(TIME, current, 0.7, 0.5e-9, 1.5e-9) == pytest.approx(0.7e-12, rel=1e-12)


def test_voltage_waveform():
    current = np.full(TIME.size, 1e-3)
    voltage = np.linspace(0.6, 0.8, TIME.size)
    assert energy(TIME, current, voltage, 0.0, 2e-9) == pytest.approx(1.4e-12, rel=1e-12)


def test_wrong_sign_is_negative():
    current = np.full(TIME.size, -1e-3)
    assert energy(TIME, current, 0.7, 0.5e-9, 1.5e-9) == pytest.approx(-0.7e-12, rel=1e-12)


def test_window_edges_interpolated():
    # current ramps 1 mA per ns, and both edges fall inside a 1 ns step
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, 1e-3, 2e-3])
    expected = 0.5 * 1e6 * (0.75e-9**2 - 0.25e-9**2)
    assert energy(time, current, 1.0, 0.25e-9, 0.75e-9) == pytest.approx(expected, rel=1e-12)
    expected = 0.5 * 1e6 * (1.6e-9**2 - 0.6e-9**2)
    assert energy(time, current, 1.0, 0.6e-9, 1.6e-9) == pytest.approx(expected, rel=1e-12)


def test_garbled_waveform():
    current = np.full(TIME.size, 1e-3)
    with pytest.raises(MeasureError, match="equal length"):
        energy(TIME, current[:-1], 0.7, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="strictly increasing"):
        energy(TIME[::-1], current, 0.7, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="not finite"):
        energy(TIME, np.where(TIME > 1e-9, np.nan, current), 0.7, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="not finite"):
        energy(TIME, current, np.nan, 0.0, 1e-9)


def test_bad_window():
    current = np.full(TIME.size, 1e-3)
    with pytest.raises(MeasureError, match="outside the waveform"):
        energy(TIME, current, 0.7, 1e-9, 3e-9)
    with pytest.raises(MeasureError, match="empty"):
        energy(TIME, current, 0.7, 1e-9, 1e-9)
    with pytest.raises(MeasureError, match="empty"):
        energy(TIME, current, 0.7, 1.5e-9, 0.5e-9)


# ENERGY PER BIT

def test_strobe_share():
    assert per_bit(0.0, 8e-12, 1) == pytest.approx(1e-12, rel=1e-12)
    assert per_bit(3e-12, 16e-12, 2) == pytest.approx(2.5e-12, rel=1e-12)
    assert per_bit(16e-12, 3e-12, 2) == pytest.approx(8.1875e-12, rel=1e-12)


def test_negative_part_fails():
    with pytest.raises(MeasureError, match="DQ energy .* sign"):
        per_bit(-1e-12, 1e-12, 127)
    with pytest.raises(MeasureError, match="strobe energy .* sign"):
        per_bit(1e-12, -1e-12, 127)


def test_per_bit_garbled():
    with pytest.raises(MeasureError, match="bit count"):
        per_bit(1e-12, 1e-12, 0)
    with pytest.raises(MeasureError, match="bit count"):
        per_bit(1e-12, 1e-12, 12.5)
    with pytest.raises(MeasureError, match="not a number"):
        per_bit("0.5p", 1e-12, 127)
    with pytest.raises(MeasureError, match="not a number"):
        per_bit(np.nan, 1e-12, 127)
