#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from lyspod import align, bits, dlycode, env, lane, zqsearch

LIMITS = lane.ROOT / "signoff" / "lyspodslice.limits.toml"
CHAR_BITS = 40                  # PRBS from L(0), the strobe in burst form around bit 32
GATE_GUESS = 2
SER_GUESS = 100e-12
ZQ_LEVELS = ["spice/drv_pod.sp", "spice/odt_pu.sp"]
STARTUP_BITS = 28               # the static preamble and the first strobe edges at the samplers


def say(name, value):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {value:d}", flush=True)
    else:
        print(f"{name} = {value:.4g}", flush=True)


def vref_code(pad_high, pad_low, vdd):
    middle = 0.5 * (pad_high + pad_low) / vdd
    code = round((middle - lane.LADDER_LOW) / (lane.LADDER_HIGH - lane.LADDER_LOW) * 127)
    if not 0 < code < 127:
        raise lane.LaneError(f"Vref code {code} for a midpoint of {middle:.3f} VDD is at a ladder end")
    return code


def impedance_codes(corner, folder):
    return zqsearch.search(corner.header, corner.netlist, [str(lane.ROOT / p) for p in ZQ_LEVELS], folder / "zq")


def characterise(corner, folder):
    """Codes from a short transient of the lane itself, in place of the logic's training.

    Returns the codes, the serialiser latency and the figures behind them. The
    run has PRBS from L(0), the strobe in burst form, an extra delay line at
    the top code beside the lane's own at code 0, and the gate opened in the
    announcement word.
    """
    vdd, ui = corner.vdd, lane.UI
    zq = impedance_codes(corner, folder)
    serial, aggressor_a, aggressor_b = lane.prbs_streams(folder / "characterise_rtl", CHAR_BITS)
    stimulus = lane.Stimulus(serial=serial, aggressor_a=aggressor_a, aggressor_b=aggressor_b,
                             burst_bits=CHAR_BITS - lane.BURST_START, stop_index=CHAR_BITS)
    guess = lane.Codes(zqpd=zq["zqpd"], zqpu=zq["zqpu"], vref=vref_code(vdd, vdd * 0.534, vdd), delay=0,
                       gate_open=GATE_GUESS, rx_latency=0)
    top = dlycode.CODES - 1
    data = lane.simulate(corner, folder, "characterise", stimulus, guess, SER_GUESS, probe_code=top)
    t = data["time"]

    # LEVELS, LATENCIES
    settled = t > stimulus.launch(8)
    pad_high, pad_low = np.percentile(data["v(pad_rx)"][settled], 99), np.percentile(data["v(pad_rx)"][settled], 1)
    first = stimulus.launch(0)
    ser_latency = align.edge_latency(t, data["v(txq)"], vdd / 2, first, ui, serial, first_bit=8)
    differential = data["v(outp)"] - data["v(outn)"]
    latency = align.data_latency(t, differential, ui, stimulus.launch(8), serial[8:], 0.0, 1.5e-9)

    # STROBE EDGES
    strobe = bits.crossings(t, data["v(dqs_ck)"], vdd / 2, "rise")
    strobe = strobe[strobe > stimulus.launch(stimulus.toggle_start)]
    if strobe.size == 0:
        raise lane.LaneError("the characterisation run shows no strobe at the gate")
    ck0 = strobe[0]
    firsts = []
    for net in ("v(dly_out)", "v(probe_out)"):
        moves = np.concatenate([bits.crossings(t, data[net], vdd / 2, edge) for edge in ("rise", "fall")])
        moves = moves[moves > ck0]
        if moves.size == 0:
            raise lane.LaneError(f"the characterisation run shows no edge on {net}")
        firsts.append(moves.min())
    span = firsts[1] - firsts[0]
    if not 0 < span < 4 * ui * dlycode.CODES / 128:
        raise lane.LaneError(f"delay span of {span * 1e12:.1f} ps between codes 0 and {top}")
    samples = np.concatenate([bits.crossings(t, data[net], vdd / 2, "rise") for net in ("v(clk)", "v(clkb)")])
    samples = samples[samples > ck0]
    if samples.size == 0:
        raise lane.LaneError("the characterisation run shows no sampler clock")
    edge0 = samples.min()

    # CODES
    # The gate goes to the middle of the static preamble as it reaches the gate,
    # two UI before the first strobe edge there.
    gate_open = round((ck0 - 2 * ui - ser_latency - stimulus.launch(stimulus.announce)) / ui)
    delay, error = align.choose_code(edge0, edge0 + span, first + latency, ui, codes=dlycode.CODES)
    edge = edge0 + span * delay / top
    rx_latency = round((stimulus.launch(lane.BURST_START) + latency - edge) / ui)
    codes = lane.Codes(zqpd=zq["zqpd"], zqpu=zq["zqpu"], vref=vref_code(pad_high, pad_low, vdd), delay=delay,
                       gate_open=gate_open, rx_latency=rx_latency)
    found = {"pad_high_mv": pad_high * 1e3, "pad_low_mv": pad_low * 1e3, "char_ser_latency_ps": ser_latency * 1e12,
             "char_data_latency_ps": latency * 1e12, "strobe_to_gate_ps": (ck0 - stimulus.launch(stimulus.toggle_start)) * 1e12,
             "delay_span_ps": span * 1e12, "centring_error_ps": error * 1e12}
    return codes, ser_latency, found


def startup(corner, folder):
    """Power-up and the first strobe edges of the burst lane, with rough codes."""
    vdd = corner.vdd
    zq = impedance_codes(corner, folder)
    codes = lane.Codes(zqpd=zq["zqpd"], zqpu=zq["zqpu"], vref=vref_code(vdd, vdd * 0.534, vdd), delay=0,
                       gate_open=GATE_GUESS, rx_latency=0)
    stimulus = lane.burst_stimulus(folder)
    stimulus.stop_index = STARTUP_BITS
    data = lane.simulate(corner, folder, "startup", stimulus, codes, SER_GUESS)
    t = data["time"]
    ready = t >= stimulus.launch(stimulus.static_start)
    clocks = np.concatenate([bits.crossings(t, data[net], vdd / 2, "rise") for net in ("v(clk)", "v(clkb)")])
    clocks = clocks[clocks > stimulus.launch(stimulus.toggle_start)]
    say("startup_ns", stimulus.stop * 1e9)
    say("vref_start_mv", data["vref_start"] * 1e3)
    say("vref_error_mv", (data["v(vref)"][ready].mean() - data["vref_start"]) * 1e3)
    say("iref_mv", data["v(iref)"][ready].mean() * 1e3)
    say("pad_idle_mv", data["v(pad_rx)"][ready].mean() * 1e3)
    say("outp_mv", data["v(outp)"][ready].mean() * 1e3)
    say("outn_mv", data["v(outn)"][ready].mean() * 1e3)
    say("sampler_edges", int(clocks.size))
    if clocks.size == 0:
        raise lane.LaneError("no sampler clock edge after the strobe started toggling")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--startup", action="store_true", help="power-up and the first strobe edges only")
    args = parser.parse_args()
    corner = env.corner_from_env(os.environ, LIMITS)
    folder = Path(corner.folder)
    env.write_spiceinit(folder)
    if args.startup:
        startup(corner, folder)
        say("cpu_minutes", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60)
        return

    # CODES
    codes, ser_latency, found = characterise(corner, folder)
    for name, value in found.items():
        say(name, value)
    for name in ("zqpd", "zqpu", "vref", "delay", "gate_open", "rx_latency"):
        say(name if name not in ("vref", "delay") else f"{name}_code", getattr(codes, name))

    # LANE RUN
    figures = lane.run_lane(corner, folder, codes, ser_latency=ser_latency)
    for name, value in figures.items():
        say(name, value)
    say("cpu_minutes", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60)


if __name__ == "__main__":
    try:
        main()
    except Exception as problem:
        print(f"lane: {type(problem).__name__}: {problem}", file=sys.stderr)
        sys.exit(1)
