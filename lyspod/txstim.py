import numpy as np

CLOCK_CELL = "INVx2_ASAP7_75t_L"
DATA_CELL = "BUFx2_ASAP7_75t_L"
CLOCK_PERIODS = (1e-9, 0.5e-9, 0.25e-9)


class TxStimError(ValueError):
    pass


def _ps(seconds):
    return f"{seconds * 1e12:.3f}p"


def _check_cycles(cycles):
    if len(cycles) == 0:
        raise TxStimError("no cycles given")
    for index, cycle in enumerate(cycles):
        if len(cycle) != 8 or any(bit not in (0, 1) for bit in cycle):
            raise TxStimError(f"cycle {index} is not eight bits of 0 and 1: {cycle!r}")


def data_pwl(bits, start, period=1e-9, delay=40e-12, edge=20e-12, high="{vdd}", initial=0):
    """PWL points of one data input: bit i crosses mid-swing at start + i*period + delay."""
    level = {0: "0", 1: str(high)}
    points = [("0", level[initial])]
    previous = initial
    for index, bit in enumerate(bits):
        if bit == previous:
            continue
        middle = start + index * period + delay
        points.append((_ps(middle - edge / 2), level[previous]))
        points.append((_ps(middle + edge / 2), level[bit]))
        previous = bit
    return points


def tx_stimulus(cycles, start, supply, ground="0", clocks=("ck1", "ck2", "ck4"),
                data=tuple(f"d{k}" for k in range(8)), delay=40e-12, edge=20e-12,
                high="{vdd}", prefix="tx"):
    """Deck lines for the bench clocks and data of ser_mux8, and the kit cells they use.

    Every clock rises mid-swing at start at its source. Cycle i is launched by the
    ck1 rising edge at start + i ns: its bits cross mid-swing delay later at the
    sources, which model the logic's flop, and then pass a kit buffer. The data
    sources sit low before the first launch.
    """
    _check_cycles(cycles)
    if start < edge / 2:
        raise TxStimError("start must leave room for the first clock edge")
    if len(clocks) != 3 or len(data) != 8:
        raise TxStimError("three clock nets and eight data nets are needed")

    lines = []

    # BENCH CLOCKS
    for net, period in zip(clocks, CLOCK_PERIODS):
        source = f"{prefix}_{net}_src"
        middle = f"{prefix}_{net}_mid"
        width = period / 2 - edge
        lines.append(f"V{prefix}_{net} {source} {ground} PULSE(0 {high} {_ps(start - edge / 2)} "
                     f"{_ps(edge)} {_ps(edge)} {_ps(width)} {_ps(period)})")
        lines.append(f"X{prefix}_{net}_inv1 {ground} {supply} {source} {middle} {CLOCK_CELL}")
        lines.append(f"X{prefix}_{net}_inv2 {ground} {supply} {middle} {net} {CLOCK_CELL}")

    # DATA
    for bit, net in enumerate(data):
        source = f"{prefix}_{net}_src"
        points = data_pwl([cycle[bit] for cycle in cycles], start, CLOCK_PERIODS[0], delay, edge, high)
        pairs = " ".join(f"{time} {value}" for time, value in points)
        lines.append(f"V{prefix}_{net} {source} {ground} PWL({pairs})")
        lines.append(f"X{prefix}_{net}_buf {ground} {supply} {source} {net} {DATA_CELL}")

    return lines, [CLOCK_CELL, DATA_CELL]


# SERIAL OUTPUT ANALYSIS

def crossings(time, value, level):
    """Times at which value crosses level, and +1 for rising or -1 for falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size != value.size or time.size < 2:
        raise TxStimError("time and value must be one-dimensional and of equal length")
    if np.any(np.diff(time) <= 0):
        raise TxStimError("time is not strictly increasing")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    direction = np.where(above[index + 1], 1, -1)
    return at, direction


def read_serial(time, value, level, launch, cycles, ui=125e-12, max_lag_bits=24):
    """Recover the bits at the serialiser output and compare them with the cycles sent.

    launch holds the ck1 rising edges that launched each cycle. The bit grid phase
    comes from the output transitions, every bit is sampled at its centre, and the
    alignment with the fewest wrong bits is kept. Returns latency (ck1 edge to the
    centre of d0), wrong bits, bits compared, even-minus-odd bit width and the mean
    delay of rising transitions less that of falling ones.
    """
    _check_cycles(cycles)
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    launch = np.asarray(launch, dtype=float)
    if launch.size < len(cycles):
        raise TxStimError(f"{launch.size} launch edges for {len(cycles)} cycles")
    at, direction = crossings(time, value, level)
    if at.size < 8:
        raise TxStimError(f"only {at.size} transitions at the output")

    reference = launch[0]
    angle = 2 * np.pi * (at - reference) / ui
    phase = (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1.0 * ui
    boundary = np.round((at - reference - phase) / ui).astype(int)
    offset = at - (reference + phase + boundary * ui)

    sent = np.array([bit for cycle in cycles for bit in cycle])
    slot = np.arange(sent.size)
    best = None
    for lag in range(max_lag_bits + 1):
        centre = reference + phase + (lag + slot + 0.5) * ui
        if centre[0] < time[0] or centre[-1] > time[-1]:
            continue
        got = (np.interp(centre, time, value) > level).astype(int)
        wrong = int(np.sum(got != sent))
        if best is None or wrong < best[0]:
            best = (wrong, lag, centre)
    if best is None:
        raise TxStimError("the waveform does not cover the cycles sent at any lag")
    wrong, lag, centre = best

    latency = float(np.mean(centre[::8] - launch[: len(cycles)]))
    position = (boundary - lag) % 2
    if not (np.any(position == 0) and np.any(position == 1)):
        raise TxStimError("transitions were seen at even or at odd bit boundaries only")
    width_error = 2 * (np.mean(offset[position == 1]) - np.mean(offset[position == 0]))
    if not (np.any(direction > 0) and np.any(direction < 0)):
        raise TxStimError("rising or falling transitions are missing")
    rise_fall = np.mean(offset[direction > 0]) - np.mean(offset[direction < 0])
    return {
        "latency": latency,
        "wrong_bits": wrong,
        "bits": int(sent.size),
        "width_error": float(width_error),
        "rise_fall": float(rise_fall),
    }


def latch_margin(time, data, clock, level, after=0.0):
    """Smallest setup and hold around the closing (falling) edges of a latch clock.

    Setup is the time from the last data transition to a closing edge, hold the time
    from that edge to the next data transition. Edges before after are skipped.
    """
    data_at, _ = crossings(time, data, level)
    clock_at, direction = crossings(time, clock, level)
    closing = clock_at[(direction < 0) & (clock_at >= after)]
    if closing.size == 0:
        raise TxStimError("the latch clock has no closing edge in the window")
    setup, hold = np.inf, np.inf
    for edge in closing:
        before = data_at[data_at <= edge]
        later = data_at[data_at > edge]
        if before.size:
            setup = min(setup, edge - before[-1])
        if later.size:
            hold = min(hold, later[0] - edge)
    return setup, hold


def energy_per_bit(time, current, supply, begin, end, bits):
    """Energy drawn from one supply between begin and end, shared over bits."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= begin < end <= time[-1]):
        raise TxStimError("the energy window lies outside the waveform")
    grid = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    drawn = np.interp(grid, time, current)
    return supply * float(np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid))) / bits
