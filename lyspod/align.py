import numpy as np

from lyspod import bits as bitwise
from lyspod.errors import MeasureError
from lyspod.wave import check_waveform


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


def bit_index(edge_time, t_first, latency, ui):
    """Index of the sent bit whose eye centre is nearest a sampling edge."""
    position = (np.asarray(edge_time, dtype=float) - t_first - latency) / ui
    index = np.rint(position).astype(int)
    if np.any(np.abs(position - index) > 0.45):
        raise AlignError("a sampling edge lies on a bit boundary, so its bit is undefined")
    return index


def decisions(time, fire, capture, qn, level, t_first, latency, ui, first_index, stop_index):
    """Bits read from one sampler's flip-flop, by the index of the bit sent.

    fire is the sampler's clock, capture the flip-flop's clock (the opposite
    phase), qn the flip-flop's inverted output. A decision at a rising edge of
    fire is captured at the next rising edge of capture and read a UI later.
    Only edges whose bit index lies in [first_index, stop_index) are kept.
    """
    fires = bitwise.crossings(time, fire, level, "rise")
    takes = bitwise.crossings(time, capture, level, "rise")
    low = t_first + latency + (first_index - 0.5) * ui
    high = t_first + latency + (stop_index - 0.5) * ui
    fires = fires[(fires > low) & (fires < high)]
    index = bit_index(fires, t_first, latency, ui)
    after = np.searchsorted(takes, fires + 0.2 * ui)
    if np.any(after >= takes.size):
        raise AlignError("a decision has no capture edge after it")
    values = 1 - bitwise.sample(time, qn, takes[after] + ui, level)
    found = {}
    for k, value in zip(index, values):
        if int(k) in found:
            raise AlignError(f"bit {k} is decided twice")
        found[int(k)] = int(value)
    return found


def received_stream(found, sent, first_index, stop_index):
    """Received bits in send order; a missing decision stands as a wrong bit."""
    missing = [k for k in range(first_index, stop_index) if k not in found]
    stream = [found.get(k, 1 - sent[k]) for k in range(first_index, stop_index)]
    return stream, len(missing)
