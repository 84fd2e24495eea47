"""Delay against code: edge times, table parsing and step statistics."""

import math

import numpy as np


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


def parse_table(text, codes=128):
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
