"""Delay against code: edge times, table parsing and step statistics."""

import math

import numpy as np

from lyspod import dlycode
from lyspod.errors import MeasureError


def crossings(time, volts, level):
    """Interpolated times where volts crosses level, with +1 for rising and -1 for falling."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("waveform needs matching time and voltage vectors of two points or more")
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    edges = []
    for i in index:
        fraction = (level - volts[i]) / (volts[i + 1] - volts[i])
        edges.append((time[i] + fraction * (time[i + 1] - time[i]), 1 if above[i + 1] else -1))
    return edges


def edges_between(edges, start, stop):
    return [edge for edge in edges if start <= edge[0] < stop]


def slot_delays(input_edges, output_edges, inverting):
    """Delays of matching edges in one code slot, keyed by the input edge sense.

    Edges are paired in order. Every input edge must have exactly one output
    edge of the expected sense, otherwise a pulse was lost or added.
    """
    if len(input_edges) != len(output_edges):
        raise ValueError(f"{len(input_edges)} input edges but {len(output_edges)} output edges in the slot")
    delays = {1: [], -1: []}
    for (t_in, sense_in), (t_out, sense_out) in zip(input_edges, output_edges):
        expected = -sense_in if inverting else sense_in
        if sense_out != expected:
            raise ValueError(f"output edge at {t_out:.4g} s has the wrong sense")
        if t_out <= t_in:
            raise ValueError(f"output edge at {t_out:.4g} s comes before its input edge")
        delays[sense_in].append(t_out - t_in)
    return delays


def format_table(rows):
    lines = ["code rise_ps fall_ps"]
    lines += [f"{code} {rise:.3f} {fall:.3f}" for code, rise, fall in rows]
    return "\n".join(lines) + "\n"


def parse_table(text, codes=dlycode.CODES):
    """Rows (code, rise_ps, fall_ps) for codes 0..codes-1, in code order."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] == "code" or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise ValueError(f"line {number}: expected code, rise and fall, got {line!r}")
        try:
            code = int(fields[0])
            rise, fall = float(fields[1]), float(fields[2])
        except ValueError:
            raise ValueError(f"line {number}: not a number in {line!r}") from None
        if not (math.isfinite(rise) and math.isfinite(fall)):
            raise ValueError(f"line {number}: delay is not finite in {line!r}")
        if not 0 <= code < codes:
            raise ValueError(f"line {number}: code {code} is outside 0..{codes - 1}")
        if code in found:
            raise ValueError(f"line {number}: code {code} appears twice")
        found[code] = (rise, fall)
    missing = [code for code in range(codes) if code not in found]
    if missing:
        shown = ", ".join(str(code) for code in missing[:8])
        raise ValueError(f"table misses {len(missing)} codes ({shown})")
    return [(code, *found[code]) for code in range(codes)]


def statistics(rows):
    """Figures in ps from rows (code, rise_ps, fall_ps) sorted by code."""
    if len(rows) < 2:
        raise ValueError("need two codes or more")
    delay = np.array([(rise + fall) / 2 for _, rise, fall in rows])
    steps = np.diff(delay)
    edge = np.array([abs(rise - fall) for _, rise, fall in rows])
    return {
        "step_ps": float(steps.max()),
        "min_step_ps": float(steps.min()),
        "range_ps": float(delay[-1] - delay[0]),
        "base_ps": float(delay[0]),
        "mean_step_ps": float((delay[-1] - delay[0]) / (len(delay) - 1)),
        "edge_diff_ps": float(edge.max()),
    }


# COMPOSITION FROM CELL DELAYS
# Every stage of the line is an inverter whose delay depends on its own load and
# on the loads of its two neighbours (input edge and Miller load). A short
# window at a code therefore measures every stage's delay in that code's
# surroundings, and a handful of codes covers every surroundings that any code
# builds. Stage -1 is the input stage, stage CELLS is the output part from the
# last switched cell to the sampler clocks.


def states(code):
    fines, coarses = dlycode.loads(code)
    return [(int(k in fines), int(k in coarses)) for k in range(dlycode.CELLS)]


def context(cells, stage):
    around = [cells[j] if 0 <= j < len(cells) else None for j in (stage - 1, stage, stage + 1)]
    return tuple(around)


def is_bulk(stage):
    return 1 <= stage <= dlycode.CELLS - 2


def stage_keys(code):
    cells = states(code)
    return [(stage, context(cells, stage)) for stage in range(-1, dlycode.CELLS + 1)]


def _cover_key(stage, around):
    return ("bulk" if is_bulk(stage) else stage, around)


def context_codes():
    """Codes whose windows hold every stage surroundings of every code, code 0 first."""
    cover = {code: {_cover_key(*key) for key in stage_keys(code)} for code in range(dlycode.CODES)}
    missing = set().union(*cover.values()) - cover[0]
    chosen = [0]
    while missing:
        best = max(range(dlycode.CODES), key=lambda code: (len(cover[code] & missing), code))
        chosen.append(best)
        missing -= cover[best]
    return chosen


def _before(edges, t, sense):
    times = [time for time, found in edges if found == sense and time < t]
    return times[-1] if times else None


def _after(edges, t, sense):
    for time, found in edges:
        if time > t and found == sense:
            return time
    return None


def cell_delays(edges, nodes, windows):
    """Stage delays measured inside code windows.

    edges maps node names to crossings (time, sense). nodes lists the strobe
    path from the line input to the line output (tap, internal nodes, output),
    and edges must also hold "clk" and "clkb". windows are (code, start, stop)
    with start after the selects settled. Returns a dict keyed by
    (stage, surroundings, input sense, output) with lists of delays (s), output
    being None for a line stage and the clock name for the output part.
    """
    cells = dlycode.CELLS
    if len(nodes) != cells + 4:
        raise MeasureError(f"expected {cells + 4} line nodes, got {len(nodes)}")
    for node in list(nodes) + ["clk", "clkb"]:
        if node not in edges:
            raise MeasureError(f"no crossings for node {node}")
    found = {}
    for code, start, stop in windows:
        keys = dict(stage_keys(code))
        # The last edge in the window stands for it. An earlier one may still
        # carry the charge that a switch left on its plate.
        latest = {}
        for stage in range(-1, cells + 1):
            node_in = nodes[stage + 1]
            upstream = nodes[stage - 1] if stage >= 1 else None
            targets = [(nodes[stage + 2], -1, None)] if stage < cells else [("clk", 1, "clk"), ("clkb", -1, "clkb")]
            for t_in, sense in edges[node_in]:
                if not start <= t_in < stop:
                    continue
                if upstream is not None:
                    earlier = _before(edges[upstream], t_in, sense)
                    if earlier is None or earlier < start:
                        continue
                for node_out, polarity, output in targets:
                    t_out = _after(edges[node_out], t_in, sense * polarity)
                    if t_out is None or t_out >= stop:
                        continue
                    latest[(stage, keys[stage], sense, output)] = t_out - t_in
        for key, value in latest.items():
            found.setdefault(key, []).append(value)
    if not found:
        raise MeasureError("no stage delay inside any code window")
    return found


def _lookup(found, stage, around, sense, output):
    exact = found.get((stage, around, sense, output))
    if exact:
        return float(np.mean(exact))
    if is_bulk(stage):
        pool = [value for (other, key, edge, target), values in found.items()
                if key == around and edge == sense and target == output and is_bulk(other) for value in values]
        if pool:
            return float(np.mean(pool))
    raise MeasureError(f"stage {stage} surroundings {around} ({'rise' if sense > 0 else 'fall'} in) not measured")


def path_change(found, code, tap_sense, output):
    """Delay change (s) from code 0 to code at a clock output for a tap edge of tap_sense."""
    total = 0.0
    for (stage, around), (_, around_zero) in zip(stage_keys(code), stage_keys(0)):
        sense = tap_sense * (-1) ** (stage + 1)
        target = output if stage == dlycode.CELLS else None
        if around != around_zero:
            total += (_lookup(found, stage, around, sense, target)
                      - _lookup(found, stage, around_zero, sense, target))
    return total


def trace_first_edge(edges, nodes, start, limit=125e-12):
    """Follow the first rising tap edge after start stage by stage to both clocks.

    Each stage is faster than half a strobe period, so a stage that seems to
    take longer has lost the pulse and the next one was found in its place.
    """
    rising = [t for t, sense in edges[nodes[0]] if sense == 1 and t >= start]
    if not rising:
        raise MeasureError(f"no rising edge at {nodes[0]} after {start:.4g} s")
    t, sense = rising[0], 1
    path = list(nodes[:dlycode.CELLS + 2])
    for before, after in zip(path, path[1:] + [None]):
        targets = [(after, -1)] if after is not None else [("clk", 1), ("clkb", -1)]
        for node, polarity in targets:
            found = _after(edges[node], t, sense * polarity)
            if found is None or found - t > limit * (2 if after is None else 1):
                raise MeasureError(f"the first strobe pulse after idle is lost between {before} and {node}")
        if after is None:
            break
        t, sense = _after(edges[after], t, -sense), -sense
    return t


def steady_high(edges, start, stop, pulse):
    """High time (s) of the pulse that rising edge number `pulse` after start opens, closed before stop."""
    rises = [t for t, sense in edges if sense == 1 and start <= t < stop]
    if len(rises) <= pulse:
        raise MeasureError(f"{len(rises)} rising edges between {start:.4g} and {stop:.4g} s, need {pulse + 1}")
    fall = _after(edges, rises[pulse], -1)
    if fall is None or fall >= stop:
        raise MeasureError(f"the pulse from {rises[pulse]:.4g} s does not close before {stop:.4g} s")
    return fall - rises[pulse]


def direct_code_zero(edges, start, stop, steady, nodes=None):
    """Code-0 delays from the spine input, high times and first-pulse loss, from the lead-in.

    The line is held at code 0 from idle. Strobe pulse i makes clkb high pulse
    i and ends clk high pulse i, which starts with the falling strobe edge
    before it. Pulse `steady` stands for the steady state.
    """
    def times(node, sense):
        return [t for t, found in edges[node] if found == sense and start <= t < stop]

    if nodes is not None:
        trace_first_edge(edges, nodes, start)
    strobe_rise, strobe_fall = times("dqs_ckg", 1), times("dqs_ckg", -1)
    clk_rise, clk_fall = times("clk", 1), times("clk", -1)
    clkb_rise, clkb_fall = times("clkb", 1), times("clkb", -1)
    need = steady + 2
    for name, found in (("strobe rising", strobe_rise), ("strobe falling", strobe_fall),
                        ("clk rising", clk_rise), ("clk falling", clk_fall),
                        ("clkb rising", clkb_rise), ("clkb falling", clkb_fall)):
        if len(found) < need:
            raise MeasureError(f"{len(found)} {name} edges in the code-0 lead-in, need {need}")
    if strobe_rise[0] > strobe_fall[0]:
        raise MeasureError("the strobe does not start with a rising edge")

    p = steady
    delay = {("clk", 1): clk_rise[p] - strobe_fall[p], ("clk", -1): clk_fall[p] - strobe_rise[p],
             ("clkb", 1): clkb_rise[p] - strobe_rise[p], ("clkb", -1): clkb_fall[p] - strobe_fall[p]}
    again = {("clk", 1): clk_rise[p + 1] - strobe_fall[p + 1], ("clk", -1): clk_fall[p + 1] - strobe_rise[p + 1],
             ("clkb", 1): clkb_rise[p + 1] - strobe_rise[p + 1], ("clkb", -1): clkb_fall[p + 1] - strobe_fall[p + 1]}
    for key, value in delay.items():
        if value <= 0 or abs(again[key] - value) > 1e-12:
            raise MeasureError(f"{key[0]} is not settled at code 0: {value * 1e12:.2f} then "
                               f"{again[key] * 1e12:.2f} ps")

    high = {"clk": clk_fall[p + 1] - clk_rise[p], "clkb": clkb_fall[p] - clkb_rise[p]}
    first = {"clk": clk_fall[1] - clk_rise[0], "clkb": clkb_fall[0] - clkb_rise[0]}
    return {"delay": delay, "high": high, "first": first}




def phase_error(clk_rise, clkb_rise):
    """Spacing error of the odd sampling instant after the even one, against the strobe's half period.

    clk_rise holds the delays from each falling strobe edge to the rising clk edge it makes, and
    clkb_rise those from each rising strobe edge to the rising clkb edge, per code. Returns
    (worst magnitude, smallest, largest) of clkb_rise - clk_rise; negative when clkb is early.
    """
    clk_rise, clkb_rise = np.asarray(clk_rise, dtype=float), np.asarray(clkb_rise, dtype=float)
    if clk_rise.shape != clkb_rise.shape or clk_rise.size == 0:
        raise MeasureError(f"phase error needs two equal tables, got {clk_rise.size} and {clkb_rise.size} codes")
    if not (np.all(np.isfinite(clk_rise)) and np.all(np.isfinite(clkb_rise))):
        raise MeasureError("phase error: a delay is not finite")
    phase = clkb_rise - clk_rise
    return float(np.max(np.abs(phase))), float(phase.min()), float(phase.max())


def compose(found, direct, codes=dlycode.CODES, half=125e-12):
    """Clock edge delays, high times and their worst errors against code."""
    result = {}
    for clock in ("clk", "clkb"):
        for sense, name in ((1, "rise"), (-1, "fall")):
            # the line inverts once a stage, clk follows the line output and clkb inverts it
            tap_sense = sense * (-1) ** (dlycode.CELLS + 1) * (1 if clock == "clk" else -1)
            base = direct["delay"][(clock, sense)]
            result[f"{clock}_{name}"] = np.array([base + path_change(found, code, tap_sense, clock)
                                                  for code in range(codes)])
        result[f"{clock}_high"] = (direct["high"][clock] + result[f"{clock}_fall"] - result[f"{clock}_rise"]
                                   - (result[f"{clock}_fall"][0] - result[f"{clock}_rise"][0]))
    result["rise"], result["fall"] = result["clk_rise"], result["clk_fall"]
    result["duty_error"] = float(max(np.max(np.abs(result[f"{clock}_high"] - half)) for clock in ("clk", "clkb")))
    loss = {clock: direct["high"][clock] - direct["first"][clock] for clock in ("clk", "clkb")}
    result["first_pulse_loss"] = float(max(loss.values()))
    return result
