import math

import numpy as np
from scipy.optimize import least_squares

from lyspod import bits
from lyspod.errors import MeasureError
from lyspod.wave import check_waveform


# LEVELS AND EDGES

def mean_level(time, value, start, stop):
    """Mean of a waveform over [start, stop], which must lie inside it."""
    time, value = check_waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"level window {start:.4g} to {stop:.4g} s lies outside the waveform")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, value)))


def edge_table(time, value, launch, before, dt, count, quiet_until=None):
    """Response to a transition launched at `launch`, sampled every dt, less the level before.

    `before` is the settled level ahead of the transition. The table must lie
    inside the waveform, except that points ahead of the waveform are zero
    when the caller knows that nothing moves before `quiet_until`, which must
    lie inside the waveform.
    """
    time, value = check_waveform(time, value)
    if not (dt > 0 and count >= 2):
        raise MeasureError("edge table needs a positive step and at least two points")
    at = launch + dt * np.arange(count)
    early = at < time[0]
    if early.any() and (quiet_until is None or not time[0] <= quiet_until <= time[-1]):
        raise MeasureError(f"edge table starts at {at[0]:.4g} s, ahead of the waveform")
    if at[-1] > time[-1]:
        raise MeasureError(f"edge table {at[0]:.4g} to {at[-1]:.4g} s runs past the waveform")
    return np.where(early, 0.0, np.interp(at, time, value) - before)


def first_crossing(time, value, level, edge, after):
    """First crossing of level on the given edge after `after`."""
    found = bits.crossings(time, value, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:.4g} after {after:.4g} s")
    return float(found[0])


def transitions(time, value, level, after):
    """All crossings of level after `after`, in order, with +1 rising and -1 falling."""
    rising = bits.crossings(time, value, level, "rise")
    falling = bits.crossings(time, value, level, "fall")
    at = np.concatenate((rising, falling))
    sign = np.concatenate((np.ones(rising.size, int), -np.ones(falling.size, int)))
    order = np.argsort(at)
    at, sign = at[order], sign[order]
    keep = at > after
    return at[keep], sign[keep]


def strobe_train(at, sign, count, ui):
    """The first run of `count` transitions that alternate in sign and follow each other
    0.5 to 1.5 UI apart, which is how a toggling strobe appears at every node of its path.

    Transitions before it (a line still settling after power-up, a runt) are skipped.
    """
    at, sign = np.asarray(at, dtype=float), np.asarray(sign)
    if count < 2:
        raise MeasureError(f"a strobe train needs at least two transitions, not {count}")
    for first in range(0, at.size - count + 1):
        gaps = np.diff(at[first:first + count])
        if np.all((gaps > 0.5 * ui) & (gaps < 1.5 * ui)) and np.all(sign[first + 1:first + count] != sign[first:first + count - 1]):
            return at[first:first + count], sign[first:first + count]
    raise MeasureError(f"no run of {count} alternating transitions one UI apart among {at.size}")


def settle_time(time, value, start, final, tolerance):
    """Time after `start` at which value enters final +- tolerance for good.

    Raises if the waveform is outside the band at its end, because the
    settling then cannot be read.
    """
    time, value = check_waveform(time, value)
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the waveform")
    outside = np.abs(value - final) > tolerance
    outside &= time >= start
    if outside[-1]:
        raise MeasureError(f"not settled within {tolerance:.3g} of {final:.6g} by the end "
                           f"({value[-1]:.6g} at {time[-1]:.4g} s)")
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    # interpolate the entry into the band
    v0, v1 = abs(value[last] - final), abs(value[last + 1] - final)
    fraction = (v0 - tolerance) / (v0 - v1) if v0 != v1 else 0.0
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def exponential_tau(time, value, start, final, high=0.6, low=0.05):
    """Time constant of a settling tail, from a straight-line fit to log|value - final|.

    Only the part between `high` and `low` of the initial distance to final
    is used, so the first fast part of the step and the noise floor are left out.
    """
    time, value = check_waveform(time, value)
    keep = time >= start
    time, value = time[keep], value[keep]
    if time.size < 4:
        raise MeasureError("too few points after the step")
    distance = np.abs(value - final)
    span = distance[0]
    if not span > 0:
        raise MeasureError("no step to fit")
    window = (distance <= high * span) & (distance >= low * span)
    if np.count_nonzero(window) < 4:
        raise MeasureError("the settling tail has too few points between "
                           f"{high:g} and {low:g} of the step")
    slope, _ = np.polyfit(time[window], np.log(distance[window]), 1)
    if not slope < 0:
        raise MeasureError("the waveform does not settle towards its final value")
    return float(-1 / slope)


def worst(values, larger=True):
    """The largest (or smallest) of a set of measured values; none may be missing."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("nothing to pick a worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"a value to pick from is not finite: {values}")
    return max(values) if larger else min(values)


# THRESHOLD SEARCH

def threshold_from_decisions(inputs, decisions):
    """Bracket (lo, hi) of the point where decisions step from 0 to 1.

    inputs must rise, and decisions must be 0 below the threshold and 1 above
    it, so a staircase that steps back raises.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 2:
        raise MeasureError("inputs and decisions must be 1-D, of equal length, at least two")
    if not np.all(np.isfinite(inputs)) or np.any(np.diff(inputs) <= 0):
        raise MeasureError("inputs must be finite and strictly rising")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MeasureError(f"threshold outside {inputs[0]:.4g} to {inputs[-1]:.4g} "
                           f"(decisions {decisions[0]} and {decisions[-1]} at the ends)")
    step = int(np.flatnonzero(decisions)[0])
    if not np.all(decisions[step:] == 1):
        raise MeasureError("decisions are not monotonic in the input")
    return float(inputs[step - 1]), float(inputs[step])


class Search:
    """Threshold search that probes `points` values inside a bracket each round.

    The bracket's ends are taken as 0 and 1 without being probed. A search
    that closes on one of its ends moves to the part of `fallback` beyond that
    end, where both ends are probed, or fails if it has no fallback.
    """

    def __init__(self, name, low, high, points=1, resolution=None, fallback=None):
        if not high > low:
            raise MeasureError(f"{name}: empty bracket")
        self.name = name
        self.low, self.high = float(low), float(high)
        self.start = (self.low, self.high)
        self.points = int(points)
        self.resolution = resolution
        self.fallback = fallback
        self.verify = False
        self.last = None

    @property
    def done(self):
        if self.resolution is None or self.high - self.low > self.resolution:
            return False
        if self.low == self.start[0] or self.high == self.start[1]:
            self._move()
            return False
        return True

    def _move(self):
        if self.fallback is None:
            raise MeasureError(f"{self.name}: threshold not inside {self.start[0]:.4g} to {self.start[1]:.4g}")
        low, high = self.fallback
        self.last = (self.low, self.high)
        if self.low == self.start[0]:
            self.low, self.high = low, self.start[0]
        else:
            self.low, self.high = self.start[1], high
        if not self.high > self.low:
            raise MeasureError(f"{self.name}: threshold outside {low:.4g} to {high:.4g}")
        self.start = (self.low, self.high)
        self.fallback = None
        self.verify = True

    def probes(self):
        inner = list(np.linspace(self.low, self.high, self.points + 2)[1:-1])
        return ([self.low] + inner + [self.high]) if self.verify else inner

    def update(self, probes, decisions):
        if self.verify:
            inputs, got = probes, decisions
            self.verify = False
            # A threshold in the last step of the first bracket, next to the end that the search
            # closed on, reads that end on the bracket's side. The last bracket then stands.
            inner = got[-1] == 0 if self.high == self.last[0] else got[0] == 1
            if inner:
                self.low, self.high = self.last
                return
        else:
            inputs = [self.low] + list(probes) + [self.high]
            got = [0] + list(decisions) + [1]
        try:
            self.low, self.high = threshold_from_decisions(inputs, got)
        except MeasureError as error:
            raise MeasureError(f"{self.name}: {error}") from None

    @property
    def value(self):
        return 0.5 * (self.low + self.high)


# PREAMPLIFIER FIT


def linear_part(s, zero, poles, delay):
    """(1 - s/zero) / prod(1 - s/pole) exp(-s delay), unity at DC."""
    value = np.exp(-s * delay) * (1 - s / zero)
    for pole in poles:
        value = value / (1 - s / pole)
    return value


def _unpack(params, real_poles, pairs):
    zero = -math.exp(params[0])
    delay = params[1] * 1e-12
    poles = []
    index = 2
    for _ in range(real_poles):
        poles.append(-math.exp(params[index]))
        index += 1
    for _ in range(pairs):
        sigma, omega = math.exp(params[index]), math.exp(params[index + 1])
        poles += [complex(-sigma, omega), complex(-sigma, -omega)]
        index += 2
    return zero, poles, delay


def fit_linear_part(freq, response, max_poles=4, min_poles=2):
    """Fit a normalised response with one real zero, 2 to 4 poles and a delay.

    response is complex and normalised to 1 at the lowest frequency. Every
    layout of real poles and conjugate pairs is tried and the one with the
    smallest peak error wins, unless a layout with fewer poles comes within
    10 % of it or below 1e-4 of the peak. Returns zero, poles, delay (s) and
    the peak error relative to the response's peak magnitude.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 10:
        raise MeasureError("the fit needs at least ten frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("the response holds a value that is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if abs(response[0] - 1) > 0.02:
        raise MeasureError(f"response is {response[0]:.4g} at {freq[0]:.3g} Hz, not normalised to 1")
    s = 2j * np.pi * freq
    peak = np.max(np.abs(response))

    # starting points from the -3 dB frequency
    below = np.flatnonzero(np.abs(response) < 1 / math.sqrt(2))
    corner = 2 * np.pi * (freq[below[0]] if below.size else freq[-1] / 3)

    results = []
    for count in range(min_poles, max_poles + 1):
        for pairs in range(count // 2 + 1):
            real_poles = count - 2 * pairs

            def residual(params):
                zero, poles, delay = _unpack(params, real_poles, pairs)
                error = linear_part(s, zero, poles, delay) - response
                return np.concatenate((error.real, error.imag))

            best = None
            # A peaking response has its -3 dB frequency far above its zero and first pole, so the
            # last start places both well below it.
            for zero_scale, pole_scale, spread in ((0.5, 1.0, 1.5), (1.0, 1.0, 2.5), (2.0, 1.0, 1.5),
                                                   (0.2, 0.25, 3.0)):
                start = [math.log(corner * zero_scale), 0.0]
                start += [math.log(pole_scale * corner * spread ** k) for k in range(real_poles)]
                for k in range(pairs):
                    start += [math.log(0.7 * pole_scale * corner * spread ** k),
                              math.log(pole_scale * corner * spread ** k)]
                lower = [-np.inf] * len(start)
                upper = [np.inf] * len(start)
                lower[1], upper[1] = 0.0, 200.0
                try:
                    fit = least_squares(residual, start, bounds=(lower, upper), max_nfev=400)
                except (ValueError, FloatingPointError):
                    continue
                if best is None or fit.cost < best.cost:
                    best = fit
            if best is None:
                continue
            zero, poles, delay = _unpack(best.x, real_poles, pairs)
            error = np.max(np.abs(linear_part(s, zero, poles, delay) - response)) / peak
            results.append((count, error, zero, poles, delay))
    if not results:
        raise MeasureError("no pole layout could be fitted")
    # An exact response fits to rounding error with any count, and 10 % of rounding error then
    # picked the count by chance, so errors below 1e-4 of the peak count as equal.
    lowest = min(result[1] for result in results)
    count, error, zero, poles, delay = min(
        (result for result in results if result[1] <= max(1.1 * lowest, 1e-4)),
        key=lambda result: (result[0], result[1]))
    return zero, poles, delay, float(error)
