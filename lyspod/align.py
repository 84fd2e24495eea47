import math
from dataclasses import dataclass

import numpy as np

from lyspod import bits as bitwise
from lyspod.errors import MeasureError
from lyspod.wave import check_waveform


TSAMPLE_LIMIT = 62.5e-12         # half a UI; a sampler that decides later misses its bit


class AlignError(MeasureError):
    pass


def data_latency(time, value, ui, t_first, bits, lag_min, lag_max, step=1e-12):
    """Lag from each bit's nominal launch to its eye centre at a node.

    Bit k is launched at t_first + k*ui. The lag that maximises the mean of
    value(t_first + k*ui + lag) * (2*bits[k] - 1) is taken as the eye centre.
    A lag whose best correlation is not positive raises, because the node then
    carries no copy of the bits (or an inverted one).
    """
    time, value = check_waveform(time, value)
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0 or np.any((bits != 0) & (bits != 1)):
        raise AlignError("bits must be a non-empty list of 0 and 1")
    if not lag_max > lag_min:
        raise AlignError("empty lag range")

    lags = np.arange(lag_min, lag_max + step / 2, step)
    launch = t_first + np.arange(bits.size) * ui
    sign = 2.0 * bits - 1.0
    scores = np.full(lags.size, -np.inf)
    for index, lag in enumerate(lags):
        at = launch + lag
        inside = (at >= time[0]) & (at <= time[-1])
        if inside.sum() < min(16, bits.size):
            continue
        scores[index] = np.mean(np.interp(at[inside], time, value) * sign[inside])

    if not np.isfinite(scores).any():
        raise AlignError("no lag in range leaves enough bits inside the waveform")
    best = int(np.argmax(scores))
    if scores[best] <= 0:
        raise AlignError("the node does not carry the sent bits at any lag in range")

    # centre of the plateau of near-best scores
    near = scores >= scores[best] - 0.02 * abs(scores[best])
    start = best
    while start > 0 and near[start - 1]:
        start -= 1
    stop = best
    while stop < lags.size - 1 and near[stop + 1]:
        stop += 1
    return 0.5 * (lags[start] + lags[stop])


def choose_code(edge_at_zero, edge_at_top, target, ui, codes=128, prefer=None):
    """Delay code that puts a sampling edge on a bit centre.

    edge_at_zero and edge_at_top are the times of one sampler clock edge at
    code 0 and at the top code; the delay is taken as linear in code between
    them. target is the time of any bit centre; edges of both sampler
    clocks come every ui, so any centre target + n*ui will do. Returns the
    code nearest `prefer` (default mid-range) among the codes whose phase
    error is within half a step of the best one, and that phase error.
    """
    top = codes - 1
    if not edge_at_top > edge_at_zero:
        raise AlignError("the delay does not grow with code")
    if prefer is None:
        prefer = top / 2
    step = (edge_at_top - edge_at_zero) / top
    code = np.arange(codes)
    edge = edge_at_zero + code * step
    error = (edge - target + ui / 2) % ui - ui / 2
    best = np.min(np.abs(error))
    good = code[np.abs(error) <= best + step / 2]
    # within the good set, keep the local minima, then the one nearest prefer
    minima = [c for c in good if np.abs(error[c]) <= np.min(np.abs(error[max(0, c - 1):c + 2]))]
    chosen = min(minima, key=lambda c: (abs(c - prefer), c))
    return int(chosen), float(error[chosen])


def edge_latency(time, value, level, t_first, ui, bits, first_bit=0, lag_max=1e-9):
    """Mean delay from each bit boundary t_first + k*ui to the node's crossing there.

    Every crossing after bit first_bit must sit where the bits change, so a
    node that carries other bits raises.
    """
    time, value = check_waveform(time, value)
    bits = bitwise.check_bits(bits)
    centre = data_latency(time, value - level, ui, t_first, bits, 0.0, lag_max)
    boundary = centre - ui / 2
    at = np.concatenate([bitwise.crossings(time, value, level, edge) for edge in ("rise", "fall")])
    index = np.rint((at - t_first - boundary) / ui).astype(int)
    keep = (index > first_bit) & (index < bits.size)
    at, index = at[keep], index[keep]
    if at.size < 4:
        raise AlignError(f"only {at.size} crossings of {level:.4g} V after bit {first_bit}")
    wrong = index[bits[index] == bits[index - 1]]
    if wrong.size:
        raise AlignError(f"{wrong.size} crossings fall where the bits do not change, first at bit {wrong[0]}")
    return float(np.mean(at - t_first - index * ui))


@dataclass(frozen=True)
class Decision:
    time: float        # sampler clock rising edge, mid-swing
    sampler: str       # even (clk) or odd (clkb)
    capture: float     # capturing edge of the other clock
    value: int         # flip-flop output after the capture; None past the waveform


def gated_decisions(time, clk, clkb, qn_even, qn_odd, level, t_open, ui):
    """Sampler decisions in order, from the first sampler clock rising edge after t_open.

    The even sampler fires on clk rising and its flip-flop captures on the next
    clkb rising edge; the odd one the other way round. Each flip-flop's
    inverted output is read one ui after its capture.
    """
    time, clk = check_waveform(time, clk)
    fires = {"even": bitwise.crossings(time, clk, level, "rise"),
             "odd": bitwise.crossings(time, clkb, level, "rise")}
    outputs = {"even": qn_even, "odd": qn_odd}
    other = {"even": "odd", "odd": "even"}
    found = []
    for sampler, edges in fires.items():
        takes = fires[other[sampler]]
        _, qn = check_waveform(time, outputs[sampler])
        for edge in edges[edges > t_open]:
            later = takes[takes > edge + 0.2 * ui]
            if later.size == 0 or later[0] + ui > time[-1]:
                found.append(Decision(float(edge), sampler, None, None))
                continue
            value = 1 - int(bitwise.sample(time, qn, later[0] + ui, level)[0])
            found.append(Decision(float(edge), sampler, float(later[0]), value))
    return sorted(found, key=lambda decision: decision.time)


def burst_decisions(decisions, latency, count):
    """Decisions latency .. latency+count-1, None where the run holds none."""
    if isinstance(latency, bool) or not isinstance(latency, (int, np.integer)) or latency < 0:
        raise AlignError(f"the latency must be a whole number of decisions, not {latency!r}")
    picked = list(decisions[latency:latency + count])
    picked = [decision if decision is not None and decision.value is not None else None for decision in picked]
    return picked + [None] * (count - len(picked))


def burst_stream(taken, sent):
    """Received bits against sent; a missing decision stands as a wrong bit."""
    sent = bitwise.check_bits(sent)
    if len(taken) != sent.size:
        raise AlignError(f"{len(taken)} decisions for {sent.size} bits")
    stream = [1 - int(bit) if decision is None else decision.value for decision, bit in zip(taken, sent)]
    return stream, sum(decision is None for decision in taken)


def sampler_offsets(taken, centres, tsample=0.0):
    """Mean sampling instant minus eye centre (s) for each sampler, over the bits it took.

    A decision's clock crossing is moved by tsample (s), the sampler's own delay from its
    clock to the instant it samples, as the model places it.
    """
    centres = np.asarray(centres, dtype=float)
    if len(taken) != centres.size or not np.all(np.isfinite(centres)):
        raise AlignError(f"{len(taken)} decisions against {centres.size} eye centres")
    if not (isinstance(tsample, (int, float)) and math.isfinite(tsample) and 0.0 <= tsample < TSAMPLE_LIMIT):
        raise AlignError(f"sampling instant {tsample!r} s after the clock is not a delay of the sampler")
    offsets = {}
    for sampler in ("even", "odd"):
        gaps = [decision.time + tsample - centre for decision, centre in zip(taken, centres)
                if decision is not None and decision.sampler == sampler]
        if not gaps:
            raise AlignError(f"the {sampler} sampler took no bit of the burst")
        offsets[sampler] = float(np.mean(gaps))
    return offsets


def pulse_widths(time, clock, level, start, stop):
    """Shortest high and shortest low time of a clock among pulses wholly inside [start, stop]."""
    time, clock = check_waveform(time, clock)
    rises = bitwise.crossings(time, clock, level, "rise")
    falls = bitwise.crossings(time, clock, level, "fall")
    high = [fall - rise for rise in rises if start <= rise
            for fall in falls[(falls > rise)][:1] if fall <= stop]
    low = [rise - fall for fall in falls if start <= fall
           for rise in rises[(rises > fall)][:1] if rise <= stop]
    if not high or not low:
        raise AlignError(f"no whole high and low pulse between {start:.6g} and {stop:.6g} s")
    return float(min(high)), float(min(low))


def duty_error(widths):
    """Half the difference of high and low time, the larger over clocks given as (high, low) pairs (s)."""
    widths = list(widths)
    if not widths:
        raise AlignError("no clock to take a duty error from")
    worst = 0.0
    for pair in widths:
        try:
            high, low = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise AlignError(f"a clock needs a high and a low time, not {pair!r}") from None
        if not (np.isfinite(high) and np.isfinite(low) and high > 0 and low > 0):
            raise AlignError(f"high {high!r} s and low {low!r} s are not both positive times")
        worst = max(worst, abs(high - low) / 2)
    return worst


def capture_slack(time, q, decisions, level, setup):
    """Worst time from a sampler output's settling to its capture edge, less the setup time.

    Only decisions that move q count: an output that keeps its level was
    settled before the sampler fired.
    """
    time, q = check_waveform(time, q)
    if not np.isfinite(setup) or setup < 0:
        raise AlignError(f"setup must be a time of at least 0 s, not {setup!r}")
    moves = np.sort(np.concatenate([bitwise.crossings(time, q, level, edge) for edge in ("rise", "fall")]))
    worst = None
    for decision in decisions:
        if decision is None or decision.capture is None:
            continue
        after = moves[(moves > decision.time) & (moves < decision.time + 2 * (decision.capture - decision.time))]
        if after.size == 0:
            continue
        slack = decision.capture - after[-1] - setup
        worst = slack if worst is None else min(worst, slack)
    if worst is None:
        raise AlignError("no decision moved the sampler output, so the capture slack is unknown")
    return float(worst)


def setup_from_pushout(time, clock, outputs, offsets, level, after, settle_to, pushout=1.1):
    """Setup time of a flip-flop from outputs taken with data at several offsets ahead of one clock edge.

    outputs[i] is the output for data changing offsets[i] before the clock edge
    (the first rising clock edge after `after`); settle_to is the output level
    (0 or 1) after a good capture. The clock-to-output delay with the earliest
    data is the reference, and the setup time is the offset at which the delay
    grows by the pushout factor, interpolated.
    """
    time, clock = check_waveform(time, clock)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size != len(outputs) or offsets.size < 3 or np.any(np.diff(offsets) <= 0):
        raise AlignError("offsets must rise and match the outputs, three at least")
    edges = bitwise.crossings(time, clock, level, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise AlignError("no clock edge to measure against")
    edge = edges[0]
    delays = []
    for output in outputs:
        _, output = check_waveform(time, output)
        direction = "rise" if settle_to else "fall"
        moves = bitwise.crossings(time, output, level, direction)
        moves = moves[moves > edge - 20e-12]
        good = output[-1] > level if settle_to else output[-1] < level
        delays.append(moves[0] - edge if moves.size and good else np.inf)
    delays = np.asarray(delays)
    reference = delays[-1]
    if not np.isfinite(reference):
        raise AlignError("the flip-flop missed the data even at the largest offset")
    limit = pushout * reference
    late = np.flatnonzero(delays > limit)
    if late.size == 0:
        raise AlignError("the delay never grows by the pushout over the offsets, so start them earlier")
    last = late[-1]
    if last == offsets.size - 1:
        raise AlignError("the delay is pushed out at every offset")
    low, high = delays[last], delays[last + 1]
    if not np.isfinite(low):
        return float(offsets[last + 1])
    return float(offsets[last] + (offsets[last + 1] - offsets[last]) * (low - limit) / (low - high))
