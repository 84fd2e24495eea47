#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from lyspod import align, bits, channel, dlycode, energy, env, eye, kitcells, lane, txstim, txvectors, wave, zqsearch

LIMITS = lane.ROOT / "signoff" / "lyspodslice.limits.toml"
SEED = 0x5A
AGGRESSOR_SEEDS = (0x21, 0x4C)
MAIN_WORDS = 10                 # 20 cycles: the lead-in, 128 bits compared, a spare
CHAR_WORDS = 3
LADDER_LOW, LADDER_HIGH, LADDER_CODES = 0.40, 1.0, 128
ZQ_LEVELS = ["spice/drv_pod.sp", "spice/odt_pu.sp"]


def say(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def stimulus(folder, words):
    cycles, serial = txvectors.make_vectors(folder / f"rtl_{SEED:02x}", words, SEED)
    aggressors = []
    for seed in AGGRESSOR_SEEDS:
        _, other = txvectors.make_vectors(folder / f"rtl_{seed:02x}", words, seed)
        aggressors.append(other)
    return lane.Stimulus(cycles=cycles, aggressor_a=aggressors[0], aggressor_b=aggressors[1]), serial


def simulate(corner, folder, name, stim, codes, probe=False):
    tx_lines, _ = txstim.tx_stimulus(stim.cycles, stim.timing.first_edge, "vdd_bench")
    bench_netlist = folder / "bench_cells.sp"
    bench_netlist.write_text(kitcells.bench_cells(lane.BENCH_CELLS))
    probe = dlycode.selects(LADDER_CODES - 1) if probe else None
    run = folder / name
    run.mkdir(exist_ok=True)
    env.write_spiceinit(run)

    initial, failures = None, []
    for attempt, options in enumerate(lane.OPERATING_POINT_OPTIONS):
        op_deck, _, _ = lane.lane_deck(corner.header, corner.netlist, bench_netlist, stim, codes,
                                       dlycode.selects, tx_lines, probe_selects=probe, op_options=options)
        path = run / f"op{attempt}.sp"
        path.write_text(op_deck)
        (run / "op.raw").unlink(missing_ok=True)
        try:
            lane.run_ngspice(path, run, 0.0, timeout=1800)
            initial = lane.operating_point(channel.read_raw(run / "op.raw"), corner.vdd)
            break
        except (lane.LaneError, channel.NgspiceOutputError) as problem:
            failures.append(f"{options}: {problem}")
    if initial is None:
        raise lane.LaneError(f"{name}: no operating point ({'; '.join(failures)})")
    print(f"{name}: operating point with .options {options}", file=sys.stderr)

    deck, saved, currents = lane.lane_deck(corner.header, corner.netlist, bench_netlist, stim, codes,
                                           dlycode.selects, tx_lines, probe_selects=probe, initial=initial)
    path = run / "lane.sp"
    path.write_text(deck)
    log = lane.run_ngspice(path, run, stim.stop, timeout=3600)
    wave.check_log(log, stim.stop, run / "lane.txt")
    return wave.read_wrdata(run / "lane.txt", [f"v({net})" for net in saved] + currents)


def vref_code(pad_high, pad_low, vdd):
    middle = 0.5 * (pad_high + pad_low) / vdd
    code = round((middle - LADDER_LOW) / (LADDER_HIGH - LADDER_LOW) * (LADDER_CODES - 1))
    if not 0 < code < LADDER_CODES - 1:
        raise lane.LaneError(f"Vref code {code} for a midpoint of {middle:.3f} VDD is at a ladder end")
    return code


def main():
    corner = env.corner_from_env(__import__("os").environ, LIMITS)
    folder = Path(corner.folder)
    env.write_spiceinit(folder)
    vdd = corner.vdd
    ui = lane.UI

    # IMPEDANCE CODES
    zq = zqsearch.search(corner.header, corner.netlist, [str(lane.ROOT / p) for p in ZQ_LEVELS], folder / "zq")
    say("zqpd", zq["zqpd"], "{:d}")
    say("zqpu", zq["zqpu"], "{:d}")

    # CHARACTERISATION RUN
    char_stim, char_serial = stimulus(folder, CHAR_WORDS)
    guess = lane.Codes(zqpd=zq["zqpd"], zqpu=zq["zqpu"], vref=vref_code(vdd, vdd * 0.534, vdd), delay=0)
    char = simulate(corner, folder, "characterise", char_stim, guess, probe=True)
    t = char["time"]
    settled = t > char_stim.launch(8)
    pad = char["v(pad_rx)"][settled]
    pad_high, pad_low = np.percentile(pad, 99), np.percentile(pad, 1)
    differential = char["v(outp)"] - char["v(outn)"]
    first = char_stim.launch(0)
    latency = align.data_latency(t, differential, ui, first, char_serial, 0.0, 1.5e-9)
    clock_edges = bits.crossings(t, char["v(clk)"], vdd / 2, "rise")
    line_zero = bits.crossings(t, char["v(dly_out)"], vdd / 2, "rise")
    line_top = bits.crossings(t, char["v(probe_out)"], vdd / 2, "rise")
    late = clock_edges[clock_edges > char_stim.launch(16)]
    if late.size == 0 or line_zero.size < 4 or line_top.size < 4:
        raise lane.LaneError("the characterisation run shows no sampler clock")
    # The span can pass a strobe period, so the first edge of each line after
    # the gate opens (the same strobe edge for both) is compared.
    span = line_top[0] - line_zero[0]
    if not 0 < span < 2 * len(line_zero) * ui:
        raise lane.LaneError(f"delay span of {span * 1e12:.1f} ps between codes 0 and 127")
    delay, error = align.choose_code(late[0], late[0] + span, first + latency, ui)
    codes = lane.Codes(zqpd=zq["zqpd"], zqpu=zq["zqpu"], vref=vref_code(pad_high, pad_low, vdd), delay=delay)
    say("pad_high_mv", pad_high * 1e3)
    say("pad_low_mv", pad_low * 1e3)
    say("vref_code", codes.vref, "{:d}")
    say("data_latency_ps", latency * 1e12)
    say("delay_span_ps", span * 1e12)
    say("delay_code", delay, "{:d}")
    say("centring_error_ps", error * 1e12)

    # LANE RUN
    stim, serial = stimulus(folder, MAIN_WORDS)
    data = simulate(corner, folder, "lane", stim, codes)
    t = data["time"]
    first = stim.launch(0)
    compare_from, compare_to = lane.COMPARE_FROM, lane.COMPARE_FROM + lane.COMPARE_BITS

    received = {}
    for name, clock, capture in (("even", "v(clk)", "v(clkb)"), ("odd", "v(clkb)", "v(clk)")):
        found = align.decisions(t, data[clock], data[capture], data[f"v(qn_{name})"], vdd / 2,
                                first, latency, ui, compare_from, compare_to)
        twice = set(found) & set(received)
        if twice:
            raise lane.LaneError(f"bits {sorted(twice)} decided by both samplers")
        received.update(found)
    stream, missing = align.received_stream(received, serial, compare_from, compare_to)
    compared, errors = bits.compare(stream, serial, compare_from, 127)
    say("prbs_bits", compared, "{:d}")
    say("prbs_errors", errors, "{:d}")
    say("missing_decisions", missing, "{:d}")

    # EYE AT THE PREAMPLIFIER OUTPUT
    differential = data["v(outp)"] - data["v(outn)"]
    opening = eye.eye_from_bits(t, differential, ui, first + latency - ui / 2 + compare_from * ui,
                                serial[compare_from:compare_to])
    say("eye_height_mv", opening.height * 1e3)
    say("eye_width_ui", opening.width)

    # ENERGY
    start, stop = first + latency + compare_from * ui, first + latency + compare_to * ui
    parts = {}
    for name in lane.SUPPLIES:
        parts[name] = energy.energy(t, -data[f"i(V{name})"], np.full(t.size, vdd), start, stop)
        say(f"energy_{name}_pj", parts[name] * 1e12)
    dq = sum(parts[name] for name in lane.DQ_SUPPLIES)
    strobe = sum(parts[name] for name in lane.STROBE_SUPPLIES)
    say("energy_pj_per_bit", energy.per_bit(dq, strobe, compare_to - compare_from) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except Exception as problem:
        print(f"lane: {type(problem).__name__}: {problem}", file=sys.stderr)
        sys.exit(1)
