import numpy as np
import pytest

from lyspod import delaystats, dlycode
from lyspod.errors import MeasureError

HALF = 125e-12
SPINE = 150e-12
START = 0.4e-9
LEAD = 2.5e-9
DWELL = 0.5e-9
SETTLE = 0.1e-9
CELLS = dlycode.CELLS
NODES = ["tap"] + [f"n{k}" for k in range(CELLS + 2)] + ["out"]


def stage_delay(stage, around, sense, output):
    """A made-up line: loads slow both edges, falling inputs are 1 ps slower, clk rises 5 ps late."""
    units = 0 if around[1] is None else around[1][0] + 4 * around[1][1]
    left = 0 if around[0] is None else around[0][0] + 4 * around[0][1]
    base = 6e-12 + 2e-12 * units + 0.3e-12 * left + (1e-12 if sense < 0 else 0.0)
    if output == "clkb":
        base += 4e-12
    if output == "clk" and sense > 0:
        base += 5e-12
    return base


def propagate(codes, starts, stop, first_extra=0.0):
    edges = {node: [] for node in NODES + ["clk", "clkb", "dqs_ckg"]}
    t, sense, index = START, 1, 0
    while t < stop:
        edges["dqs_ckg"].append((t, sense))
        now = t + SPINE
        edges["tap"].append((now, sense))
        for stage in range(-1, CELLS):
            code = codes[max(i for i, s in enumerate(starts) if s <= now)]
            around = delaystats.context(delaystats.states(code), stage)
            stage_sense = sense * (-1) ** (stage + 1)
            now += stage_delay(stage, around, stage_sense, None)
            edges[NODES[stage + 2]].append((now, -stage_sense))
        out_sense = sense * (-1) ** (CELLS + 1)
        code = codes[max(i for i, s in enumerate(starts) if s <= now)]
        around = delaystats.context(delaystats.states(code), CELLS)
        extra = first_extra if index == 0 else 0.0
        edges["clk"].append((now + stage_delay(CELLS, around, out_sense, "clk"), out_sense))
        edges["clkb"].append((now + stage_delay(CELLS, around, out_sense, "clkb") + extra, -out_sense))
        t += HALF
        sense = -sense
        index += 1
    return {node: sorted(found) for node, found in edges.items()}


def expected(code, clock, sense):
    tap_sense = sense * (-1) ** (CELLS + 1) * (1 if clock == "clk" else -1)
    around = delaystats.states(code)
    total = SPINE
    for stage in range(-1, CELLS):
        total += stage_delay(stage, delaystats.context(around, stage), tap_sense * (-1) ** (stage + 1), None)
    return total + stage_delay(CELLS, delaystats.context(around, CELLS), tap_sense * (-1) ** (CELLS + 1), clock)


def windows_of(codes, starts, stop):
    lead_end = starts[1]
    found = [(0, lead_end - 3 * 2 * HALF, lead_end)]
    ends = starts[2:] + [stop]
    return found + [(code, start + SETTLE, end) for code, start, end in zip(codes[1:], starts[1:], ends)]


@pytest.fixture(scope="module")
def run():
    codes = sorted(delaystats.context_codes())
    starts, t = [0.0], START + LEAD
    for before, code in zip(codes, codes[1:]):
        starts.append(t)
        t += DWELL + (code - before) * 3e-12
    stop = t
    edges = propagate(codes, starts, stop)
    direct = delaystats.direct_code_zero(edges, START, starts[1], 5)
    found = delaystats.cell_delays(edges, NODES, windows_of(codes, starts, stop))
    return delaystats.compose(found, direct), edges, codes, starts, stop


def test_context_codes_start_at_zero_and_cover_everything():
    codes = delaystats.context_codes()
    assert codes[0] == 0
    assert len(set(codes)) == len(codes) < 20


def test_code_zero_delays_from_spine_input(run):
    figures = run[0]
    assert figures["clk_rise"][0] == pytest.approx(expected(0, "clk", 1), abs=1e-15)
    assert figures["clk_fall"][0] == pytest.approx(expected(0, "clk", -1), abs=1e-15)
    assert figures["clkb_rise"][0] == pytest.approx(expected(0, "clkb", 1), abs=1e-15)


@pytest.mark.parametrize("code", [1, 7, 8, 16, 100, 101, 207, 208, 209, 255])
def test_composed_delay_equals_whole_line(run, code):
    figures = run[0]
    for clock in ("clk", "clkb"):
        assert figures[f"{clock}_rise"][code] == pytest.approx(expected(code, clock, 1), abs=1e-15)
        assert figures[f"{clock}_fall"][code] == pytest.approx(expected(code, clock, -1), abs=1e-15)


def test_rise_and_fall_are_not_swapped(run):
    figures = run[0]
    assert figures["clk_rise"][0] - figures["clk_fall"][0] > 4e-12
    assert figures["clk_rise"][0] == pytest.approx(expected(0, "clk", 1), abs=1e-15)


def test_high_time_follows_edge_delays(run):
    figures = run[0]
    for code in (0, 50, 255):
        change = (figures["clk_fall"][code] - figures["clk_rise"][code]) - (figures["clk_fall"][0] - figures["clk_rise"][0])
        assert figures["clk_high"][code] - figures["clk_high"][0] == pytest.approx(change, abs=1e-15)
    assert figures["duty_error"] == pytest.approx(
        max(np.max(np.abs(figures[f"{clock}_high"] - HALF)) for clock in ("clk", "clkb")))


def test_first_pulse_loss_known_answer():
    codes = [0]
    starts = [0.0]
    edges = propagate(codes, starts, START + LEAD, first_extra=3e-12)
    direct = delaystats.direct_code_zero(edges, START, START + LEAD, 5)
    assert direct["high"]["clkb"] - direct["first"]["clkb"] == pytest.approx(3e-12, abs=1e-16)


def test_lost_first_pulse_fails():
    edges = propagate([0], [0.0], START + LEAD)
    edges["clkb"] = edges["clkb"][2:]
    with pytest.raises(MeasureError, match="lost between n52 and clkb"):
        delaystats.direct_code_zero(edges, START, START + LEAD, 5, NODES)


def test_short_lead_in_fails():
    edges = propagate([0], [0.0], START + 1e-9)
    with pytest.raises(MeasureError, match="edges in the code-0 lead-in"):
        delaystats.direct_code_zero(edges, START, START + 1e-9, 5)


def test_unmeasured_surroundings_fail(run):
    _, edges, codes, starts, stop = run
    found = delaystats.cell_delays(edges, NODES, windows_of(codes, starts, stop)[:3])
    direct = delaystats.direct_code_zero(edges, START, starts[1], 5)
    with pytest.raises(MeasureError, match="not measured"):
        delaystats.compose(found, direct)


def test_missing_node_fails(run):
    _, edges, codes, starts, stop = run
    partial = dict(edges)
    del partial["n7"]
    with pytest.raises(MeasureError, match="n7"):
        delaystats.cell_delays(partial, NODES, windows_of(codes, starts, stop))
