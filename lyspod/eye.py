from dataclasses import dataclass

import numpy as np

from lyspod.bits import check_bits
from lyspod.errors import MeasureError
from lyspod.wave import check_waveform

FIRST_PHASE = -0.5  # UI from the start of each interval
LAST_PHASE = 1.5


@dataclass(frozen=True)
class Eye:
    height: float         # largest height over the scanned phases
    width: float          # UI, open at the threshold
    phase: float          # UI, best open phase
    centre_phase: float   # UI, middle of the open run
    centre_height: float  # height at centre_phase
    intervals: int        # unit intervals inside the waveform


def eye_from_bits(time, value, ui, t0, bits, threshold=0.0, steps=200):
    """Eye of a waveform carrying known bits.

    bits[k] is the bit whose unit interval starts near t0 + k*ui. At each
    phase the height is the lowest 1 minus the highest 0. A phase is open when
    the threshold lies between them, and the width is the open run around the
    best open phase, with its edges interpolated.
    """
    time, value = check_waveform(time, value)
    bits = check_bits(bits)
    if not ui > 0:
        raise MeasureError(f"unit interval must be positive, not {ui}")
    if int(steps) != steps or steps < 4:
        raise MeasureError(f"steps must be a whole number of at least 4, not {steps}")

    # INTERVALS INSIDE THE WAVEFORM
    starts = t0 + ui * np.arange(bits.size)
    inside = (starts + FIRST_PHASE * ui >= time[0]) & (starts + LAST_PHASE * ui <= time[-1])
    if not np.any(inside):
        raise MeasureError(
            f"no complete unit interval: bits span {starts[0]:.6g} to "
            f"{starts[-1] + ui:.6g} s, waveform {time[0]:.6g} to {time[-1]:.6g} s")
    starts = starts[inside]
    ones = bits[inside] == 1
    if ones.all() or not ones.any():
        raise MeasureError("the intervals inside the waveform need both ones and zeros")

    def limits(phases):
        values = np.interp(starts[None, :] + np.asarray(phases)[:, None] * ui, time, value)
        return values[:, ones].min(axis=1), values[:, ~ones].max(axis=1)

    # PHASE SCAN
    phases = np.linspace(FIRST_PHASE, LAST_PHASE, int(steps) + 1)
    step = phases[1] - phases[0]
    low_one, high_zero = limits(phases)
    heights = low_one - high_zero
    margins = np.minimum(low_one - threshold, threshold - high_zero)
    is_open = margins > 0
    height = float(heights.max())

    if not is_open.any():
        best = int(np.argmax(heights))
        return Eye(height, 0.0, float(phases[best]), float(phases[best]), height, int(starts.size))

    # OPEN RUN AROUND THE BEST OPEN PHASE
    best = int(np.argmax(np.where(is_open, heights, -np.inf)))
    first = best
    while first > 0 and is_open[first - 1]:
        first -= 1
    last = best
    while last < phases.size - 1 and is_open[last + 1]:
        last += 1
    if first == 0 or last == phases.size - 1:
        raise MeasureError(
            "eye is still open at the end of the phase scan, so t0 is off by "
            "more than about 0.4 UI")
    left = phases[first - 1] + step * -margins[first - 1] / (margins[first] - margins[first - 1])
    right = phases[last] + step * margins[last] / (margins[last] - margins[last + 1])

    centre = 0.5 * (left + right)
    low, high = limits([centre])
    return Eye(height, float(min(right - left, 1.0)), float(phases[best]), float(centre),
               float(low[0] - high[0]), int(starts.size))
