import numpy as np

from lyspod.errors import MeasureError
from lyspod.wave import check_waveform


def check_bits(bits, name="bits"):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise MeasureError(f"{name} must be a 1-D sequence of bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{name} holds a value other than 0 or 1")
    return bits.astype(int)


def crossings(time, value, level, edge):
    """Times (linearly interpolated) at which value crosses level on the given edge."""
    time, value = check_waveform(time, value)
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, times, level):
    """Logic values (1 above level) of the waveform at the given times."""
    time, value = check_waveform(time, value)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if np.any(times < time[0]) or np.any(times > time[-1]):
        raise MeasureError(
            f"sample times run from {times.min():.6g} to {times.max():.6g} s, "
            f"outside the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    return (np.interp(times, time, value) > level).astype(int)


def compare(received, sent, offset, minimum):
    """Compare received[k] with sent[k + offset] wherever both exist.

    The offset is the latency known to the caller. It is never searched,
    because a searched or self-synchronising check passes a receiver that
    reads a constant. Returns (compared, errors).
    """
    received = check_bits(received, "received")
    sent = check_bits(sent, "sent")
    if int(offset) != offset:
        raise MeasureError(f"offset must be a whole number of bits, not {offset!r}")
    offset = int(offset)
    if minimum < 1:
        raise MeasureError(f"minimum must be at least 1 bit, not {minimum}")

    first = max(0, -offset)
    last = min(received.size, sent.size - offset)
    compared = max(0, last - first)
    if compared < minimum:
        raise MeasureError(
            f"only {compared} bits can be compared at offset {offset}, "
            f"at least {minimum} are needed")
    errors = np.count_nonzero(received[first:last] != sent[first + offset:last + offset])
    return compared, int(errors)


def longest_run(bits):
    """Length of the longest run of equal bits."""
    bits = check_bits(bits)
    if bits.size == 0:
        raise MeasureError("no bits")
    changes = np.flatnonzero(np.diff(bits)) + 1
    edges = np.concatenate(([0], changes, [bits.size]))
    return int(np.max(np.diff(edges)))


def prbs7(count, seed=0x7F):
    """PRBS7 bits from x^7 + x^6 + 1, so that d(n) = d(n-6) xor d(n-7).

    The seed is the first seven bits, oldest in bit 6.
    """
    if not 0 < seed < 128:
        raise MeasureError(f"PRBS7 seed must be 1 to 127, not {seed}")
    bits = [(seed >> (6 - k)) & 1 for k in range(7)]
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[:count], dtype=int)
