import argparse
import concurrent.futures
import importlib
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from lyspod import chardecks as decks
from lyspod import charmeasure as measure
from lyspod import dlycode, env, kitcells, lane, paramfile, zqsearch
from lyspod.charrun import Runner
from lyspod.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lyspodslice.limits.toml"
CONFIG = ROOT / "signoff" / "lyspodslice.toml"
UI = decks.UI

DT_EDGE = 1e-12
TABLE = 1.2e-9                   # edge tables run this long from L
RISE_BIT = 8                     # victim rises at bit 8 and falls SPACING bits later
SPACING = 8
NEIGHBOUR_FALL = 0.15e-9         # neighbour buffer edges, mid-swing
LEVEL_TOLERANCE = 2e-3           # settled transient levels against the DC levels
DRIFT_TEMP = 20.0                # C
DRIFT_VDD = -0.010               # V
STROBE_FIRST = 1.5e-9            # first edge, after the lines settle from zero volts
STROBE_EDGES = 7
STROBE_STEADY = range(2, 5)      # edges past the first-pulse effect
STROBE_TAIL = 1.2e-9             # time after the last edge for the path to deliver it (about 1 ns at ss_hot with doubled wire loads)
DRIFT_TAIL_MARGIN = 0.1e-9       # beyond the slowest edge of the nominal run
DRIFT_BRANCHES = {5: 128, 6: 192}  # tap -> code of a whole line there, for the drift table over code
TRIM_SPAN = 0.2                  # V, threshold search bracket
TRIM_RESOLUTION = 0.4e-3
TIMING_SPAN = (-30e-12, 50e-12)  # input step against the clock mid-swing
TIMING_RESOLUTION = 0.5e-12
TIMING_STEP = 0.1                # V, input step of the aperture runs
TCQ_INPUT = 0.02                 # V differential
SETUP_SPAN = (-10e-12, 60e-12)
MAX_ROUNDS = 14
VREF_CODES = (0, 7, 16, 31, 48, 63, 72, 79, 88, 96, 111, 127)


class Items(dict):
    """Parameter items, key -> (value, bench)."""

    def put(self, key, value, bench):
        value = float(value) if not isinstance(value, int) else value
        self[key] = (value, bench)

    def table(self, name, values, bench, count_key=None):
        values = list(values)
        if count_key:
            self.put(count_key, len(values), bench)
        for index, value in enumerate(values):
            self.put(f"{name}_{index}", value, bench)


def say(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def shifted_header(text, temp=None, vdd=None):
    """The corner header with .temp or .param vdd replaced."""
    lines, found = [], {"temp": 0, "vdd": 0}
    for line in text.splitlines():
        if re.match(r"^\s*\.temp\s", line, re.IGNORECASE):
            found["temp"] += 1
            if temp is not None:
                line = f".temp {temp:g}"
        elif re.match(r"^\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            found["vdd"] += 1
            if vdd is not None:
                line = f".param vdd={vdd:.6g}"
        lines.append(line)
    for name, count in found.items():
        if count != 1:
            raise MeasureError(f"the corner header has {count} {name} lines, expected one")
    return "\n".join(lines) + "\n"


# CHARACTERISATION

class Characterisation:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.runner = Runner(self.folder / "decks")
        self.items = Items()
        self.figures = {}
        self.notes = []
        self.h = str(corner.header)
        self.n = str(corner.netlist)
        self.blocks = decks.Blocks(corner.netlist)
        self.bench_cells = self.folder / "bench_cells.sp"
        self.branches = {}

    def figure(self, name, value):
        self.figures[name] = value

    # CODES AND LEVELS

    def codes(self):
        levels = [str(ROOT / "spice" / "drv_pod.sp"), str(ROOT / "spice" / "odt_pu.sp")]
        try:
            found = zqsearch.search(self.h, self.n, levels, self.folder / "decks" / "zqsearch")
        except zqsearch.ZqSearchError as error:
            raise MeasureError(f"zqsearch: {error}") from None
        self.zqpd, self.zqpu = found["zqpd"], found["zqpu"]
        self.zq_tables = found
        self.items.put("char_zqpd", self.zqpd, "zqsearch")
        self.items.put("char_zqpu", self.zqpu, "zqsearch")

    def levels(self):
        # A spurious operating point is retried once with source stepping in place of gmin stepping.
        for stepping in (False, True):
            self.runner.run("levels", decks.levels_deck(self.h, self.n, self.zqpd, self.zqpu, 0.77,
                                                        source_stepping=stepping))
            high = float(self.runner.raw("levels", "high.raw")["v(pad_rx)"][0])
            low = float(self.runner.raw("levels", "low.raw")["v(pad_rx)"][0])
            if 0 < low < high <= self.corner.vdd * 1.01:
                break
        else:
            raise MeasureError(f"levels: pad levels {low:.4g} and {high:.4g} V make no sense")
        say("levels_source_stepping", int(stepping), "{:d}")
        self.pad_high, self.pad_low = high, low
        self.vref = 0.5 * (high + low)
        self.items.put("pad_high", high, "levels")
        self.items.put("pad_low", low, "levels")

    # TRANSMITTER

    def victim_bits(self):
        # The serialiser's latches hold either level at the operating point, so the zeros
        # ahead of the rise are long enough for its output and the pad to settle.
        bits = [0] * RISE_BIT + [1] * SPACING
        bits += [0] * (int(np.ceil(TABLE / UI)) + 1)
        return bits + [0] * (-len(bits) % 8)

    def tx_edges(self):
        rise_at, fall_at = decks.launch(RISE_BIT), decks.launch(RISE_BIT + SPACING)
        stop = fall_at + TABLE
        text, saved = decks.tx_deck(self.h, self.n, self.bench_cells, self.zqpd, self.zqpu,
                                    self.vref / self.corner.vdd, self.victim_bits(), None, stop)
        self.runner.run("tx_edges", text, stop)
        wave = self.runner.waves("tx_edges", saved)
        t, far, near, q = wave["time"], wave["v(pad_rx)"], wave["v(pad_tx)"], wave["v(vic_q)"]
        half = self.corner.vdd / 2

        # LATENCIES
        ser_rise = measure.first_crossing(t, q, half, "rise", rise_at) - rise_at
        ser_fall = measure.first_crossing(t, q, half, "fall", fall_at) - fall_at
        self.ser_latency = 0.5 * (ser_rise + ser_fall)
        self.items.put("ser_latency", self.ser_latency, "tx_edges")
        near_high = measure.mean_level(t, near, fall_at - 100e-12, fall_at)
        near_low = measure.mean_level(t, near, stop - 50e-12, stop)
        self.items.put("tx_pad_delay", measure.first_crossing(t, near, 0.5 * (near_high + near_low), "fall",
                                                              fall_at) - fall_at, "tx_edges")
        differential = wave["v(outp)"] - wave["v(outn)"]
        self.data_delay = measure.first_crossing(t, differential, 0.0, "rise", rise_at) - rise_at
        self.data_pad_delay = pad_to_output(t, q, near, differential, rise_at, half, self.corner.vdd)
        self.figure("ser_latency_rise_ps", ser_rise * 1e12)
        self.figure("ser_latency_fall_ps", ser_fall * 1e12)
        self.figure("data_delay_ps", self.data_delay * 1e12)

        # EDGE TABLES
        # levels are read just before the serialiser output moves
        low_before = measure.mean_level(t, far, rise_at + ser_rise - 100e-12, rise_at + ser_rise)
        high_before = measure.mean_level(t, far, fall_at + ser_fall - 100e-12, fall_at + ser_fall)
        low_after = measure.mean_level(t, far, stop - 50e-12, stop)
        for name, value, expected in (("low before the rise", low_before, self.pad_low),
                                      ("high before the fall", high_before, self.pad_high),
                                      ("low at the end", low_after, self.pad_low)):
            if abs(value - expected) > LEVEL_TOLERANCE:
                raise MeasureError(f"tx_edges: far pad {name} is {value:.4g} V against {expected:.4g} V at DC, "
                                   "so the edge response has not settled")
        count = int(round(TABLE / DT_EDGE))
        rise = measure.edge_table(t, far, rise_at, low_before, DT_EDGE, count)
        fall = measure.edge_table(t, far, fall_at, high_before, DT_EDGE, count)
        self.items.put("dt_edge", DT_EDGE, "tx_edges")
        self.items.put("n_edge", count, "tx_edges")
        self.items.table("edge_fall", fall, "tx_edges")
        self.items.table("edge_rise", rise, "tx_edges")

    def tx_xtalk(self):
        rise = NEIGHBOUR_FALL + SPACING * UI
        stop = rise - self.ser_latency + TABLE + 50e-12
        text, saved = decks.tx_deck(self.h, self.n, self.bench_cells, self.zqpd, self.zqpu,
                                    self.vref / self.corner.vdd, None, (NEIGHBOUR_FALL, rise), stop)
        self.runner.run("tx_xtalk", text, stop)
        wave = self.runner.waves("tx_xtalk", saved)
        t, far, drive = wave["time"], wave["v(pad_rx)"], wave["v(agg_d)"]
        half = self.corner.vdd / 2
        count = int(self.items["n_edge"][0])
        for name, edge, at in (("xtalk_fall", "fall", NEIGHBOUR_FALL), ("xtalk_rise", "rise", rise)):
            # the neighbour's launch is its driver input crossing less the serialiser latency
            launch = measure.first_crossing(t, drive, half, edge, at - 50e-12) - self.ser_latency
            before = measure.mean_level(t, far, at - 100e-12, at)
            # the victim cannot move before the neighbour's driver input does
            table = measure.edge_table(t, far, launch, before, DT_EDGE, count, quiet_until=at - 50e-12)
            if abs(table[-1]) > 1e-3:
                raise MeasureError(f"tx_xtalk: {name} ends at {table[-1] * 1e3:.2f} mV, not settled")
            self.items.table(name, table, "tx_xtalk")
            self.figure(f"{name}_peak_mv", float(np.max(np.abs(table))) * 1e3)

    # PREAMPLIFIER

    def preamp(self):
        self.runner.run("preamp", decks.preamp_deck(self.h, self.n, self.zqpu, self.vref))
        dc = self.runner.raw("preamp", "dc.raw")
        x = dc["v(pad)"] - dc["v(vref)"]
        y = dc["v(outp)"] - dc["v(outn)"]
        if x[0] > -0.249 or x[-1] < 0.249 or np.any(np.diff(x) <= 0):
            raise MeasureError(f"preamp: DC sweep covers {x[0]:.3f} to {x[-1]:.3f} V, not +-0.25 V")
        self.items.put("pre_vref", self.vref, "preamp")
        self.items.table("pre_dc_x", x, "preamp", "n_pre_dc")
        self.items.table("pre_dc_y", y, "preamp")
        op = self.runner.raw("preamp", "op.raw")
        self.pre_cm = float(0.5 * (op["v(outp)"][0] + op["v(outn)"][0]))
        self.items.put("pre_cm", self.pre_cm, "preamp")
        self.figure("pre_dc_gain", float(np.interp(0.0, x, np.gradient(y, x))))

        ac = self.runner.raw("preamp", "ac.raw")
        freq = ac["frequency"].real
        response = (ac["v(outp)"] - ac["v(outn)"]) / ac["v(pad)"]
        gain = response[0]
        if not (gain.real > 0 and abs(gain.imag) < 0.01 * gain.real):
            raise MeasureError(f"preamp: low-frequency gain {gain:.4g} is not a positive real number")
        band = freq <= 25e9
        zero, poles, delay, error = measure.fit_linear_part(freq[band], response[band] / gain)
        self.items.table("pre_zero_re", [zero], "preamp", "n_pre_zero")
        self.items.table("pre_zero_im", [0.0], "preamp")
        self.items.table("pre_pole_re", [pole.real for pole in poles], "preamp", "n_pre_pole")
        self.items.table("pre_pole_im", [pole.imag for pole in poles], "preamp")
        self.items.put("pre_delay", delay, "preamp")
        self.figure("pre_ac_gain", float(gain.real))
        self.figure("pre_fit_error", error)
        self.notes.append(f"preamplifier fit: {len(poles)} poles, peak error {error:.2%} of the peak "
                          f"response up to 25 GHz")

    # SAMPLER AND FLIP-FLOP

    def trim_codes(self):
        zero = self.blocks.trim_zero()
        quarter = zero // 4
        codes = {0, quarter, 2 * quarter, 3 * quarter, zero, zero + quarter, zero + 2 * quarter,
                 zero + 3 * quarter, 2 * zero - 1}
        return sorted(codes)

    def run_searches(self, name, searches, copy_of, edges, read):
        """Rounds of one deck each until every search has its resolution."""
        for round_index in range(MAX_ROUNDS):
            active = [search for search in searches if not search.done]
            if not active:
                return
            copies, owners = [], []
            for search in active:
                probes = search.probes()
                owners.append((search, probes, len(copies)))
                copies += [copy_of(search, probe) for probe in probes]
            text, saved, read_at, stop = decks.sampler_deck(self.h, self.n, self.pre_cm, copies, edges)
            deck = f"{name}_{round_index}"
            self.runner.run(deck, text, stop)
            wave = self.runner.waves(deck, saved)
            decisions = [read(search, wave, saved[index], read_at)
                         for search, probes, first in owners for index in range(first, first + len(probes))]
            position = 0
            for search, probes, _ in owners:
                search.update(probes, decisions[position:position + len(probes)])
                position += len(probes)
        raise MeasureError(f"{name}: searches not resolved in {MAX_ROUNDS} rounds")

    def samplers(self):
        half = self.corner.vdd / 2
        zero = self.blocks.trim_zero()
        codes = self.trim_codes()
        top = codes[-1]
        span = (-TRIM_SPAN, TRIM_SPAN)
        thresholds = {zero: measure.Search(f"trim code {zero}", -0.025, 0.025, 1, TRIM_RESOLUTION, span),
                      0: measure.Search("trim code 0", -TRIM_SPAN, 0.0, 1, TRIM_RESOLUTION, span),
                      top: measure.Search(f"trim code {top}", 0.0, TRIM_SPAN, 1, TRIM_RESOLUTION, span)}
        fractions = (0.1, 0.5, 0.9)
        timing = {fraction: measure.Search(f"aperture {fraction}", *TIMING_SPAN, 1, TIMING_RESOLUTION)
                  for fraction in fractions}
        owner = {}

        def copy_of(search, probe):
            kind, value = owner[id(search)]
            if kind == "trim":
                return {"kind": "sampler", "code": value, "first": probe, "second": probe}
            # A step from -(1-f) to +f of TIMING_STEP flips the decision where a fraction f of
            # the sampler's sensitivity lies before the step. The first decision sees the
            # value before the step.
            return {"kind": "sampler", "code": zero, "first": -(1 - value) * TIMING_STEP,
                    "second": value * TIMING_STEP, "at": decks.CLOCK_MID + decks.PERIOD + probe}

        def read(search, wave, column, at):
            decision = int(np.interp(at, wave["time"], wave[column]) > half)
            return decision if owner[id(search)][0] == "trim" else 1 - decision

        for code, search in thresholds.items():
            owner[id(search)] = ("trim", code)
        for fraction, search in timing.items():
            owner[id(search)] = ("timing", fraction)
        self.run_searches("sampler", list(thresholds.values()) + list(timing.values()), copy_of, 2, read)

        # the other codes start from a straight line through the three found
        known = sorted((code, search.value) for code, search in thresholds.items())
        rest = {}
        for code in codes:
            if code in thresholds:
                continue
            guess = float(np.interp(code, [row[0] for row in known], [row[1] for row in known]))
            width = max(0.006, 0.1 * abs(guess))
            rest[code] = measure.Search(f"trim code {code}", guess - width, guess + width, 1, TRIM_RESOLUTION, span)
            owner[id(rest[code])] = ("trim", code)
        thresholds.update(rest)
        self.run_searches("sampler_codes", list(rest.values()), copy_of, 2, read)

        shifts = [thresholds[code].value for code in codes]
        self.items.table("trim_code", codes, "sampler", "n_trim")
        self.items.table("trim_shift", shifts, "sampler")
        steps = np.diff(shifts) / np.diff(codes)
        self.figure("trim_zero_mv", thresholds[zero].value * 1e3)
        self.figure("trim_reach_mv", min(-shifts[0], shifts[-1]) * 1e3)
        self.figure("trim_step_max_mv", float(np.max(steps)) * 1e3)
        self.items.put("samp_tsample", timing[0.5].value, "sampler")
        self.items.put("samp_aperture", timing[0.9].value - timing[0.1].value, "sampler")

    def flops(self):
        half = self.corner.vdd / 2
        second = decks.CLOCK_MID + decks.PERIOD
        setups = {edge: measure.Search(f"setup {edge}", *SETUP_SPAN, 1, TIMING_RESOLUTION, (-40e-12, 120e-12))
                  for edge in ("rise", "fall")}
        zero = self.blocks.trim_zero()

        def copy_of(search, probe):
            edge = next(name for name, found in setups.items() if found is search)
            first, after = (0, 1) if edge == "rise" else (1, 0)
            return {"kind": "flop", "first": first, "second": after, "at": second - probe}

        def read(search, wave, column, at):
            edge = next(name for name, found in setups.items() if found is search)
            stored = int(np.interp(at, wave["time"], wave[column]) < half)
            return int(stored == (1 if edge == "rise" else 0))

        self.run_searches("flop", list(setups.values()), copy_of, 2, read)
        self.items.put("ff_setup", measure.worst([search.value for search in setups.values()]), "flop")
        self.figure("ff_setup_rise_ps", setups["rise"].value * 1e12)
        self.figure("ff_setup_fall_ps", setups["fall"].value * 1e12)

        # CLOCK TO Q
        # the input changes sign between the two decisions, so q moves at the second
        change = decks.CLOCK_MID + decks.PERIOD / 2
        copies = [{"kind": "sampler", "code": zero, "first": -TCQ_INPUT, "second": TCQ_INPUT, "at": change},
                  {"kind": "sampler", "code": zero, "first": TCQ_INPUT, "second": -TCQ_INPUT, "at": change}]
        text, saved, _, stop = decks.sampler_deck(self.h, self.n, self.pre_cm, copies, 2)
        self.runner.run("clock_to_q", text, stop)
        wave = self.runner.waves("clock_to_q", saved)
        rise = measure.first_crossing(wave["time"], wave[saved[0]], half, "rise", second) - second
        fall = measure.first_crossing(wave["time"], wave[saved[1]], half, "fall", second) - second
        self.items.put("samp_tcq", measure.worst([rise, fall]), "clock_to_q")
        self.figure("samp_tcq_rise_ps", rise * 1e12)
        self.figure("samp_tcq_fall_ps", fall * 1e12)

    # VREF

    def vref_levels(self):
        # Every ladder tap, and the selector output at a few codes. A sweep of the selector over
        # all 128 codes needs gmin stepping at most codes and costs about a CPU-minute, so the
        # selector's error against its ladder tap is taken at these codes and interpolated.
        codes = VREF_CODES
        self.runner.run("vref_dc", decks.vref_dc_deck(self.h, self.n, codes, self.corner.vdd))
        ladder = self.runner.raw("vref_dc", "taps.raw")
        ladder = np.array([float(ladder[f"v(vtap{k})"][0]) for k in range(128)])
        error = [float(self.runner.raw("vref_dc", f"op{index}.raw")["v(vref)"][0]) - ladder[code]
                 for index, code in enumerate(codes)]
        self.taps = ladder + np.interp(np.arange(128), codes, error)
        self.items.table("vref_tap", self.taps, "vref_dc")
        self.figure("vref_selector_error_max_mv", float(np.max(np.abs(error))) * 1e3)
        self.figure("vref_tap_min_step_mv", float(np.min(np.diff(self.taps))) * 1e3)

    def vref_settling(self):
        code = int(np.argmin(np.abs(self.taps - self.vref)))
        step_code = code + 8 if code + 8 < 128 else code - 8
        enable_at, step_at, stop = 2e-9, 400e-9, 520e-9
        self.runner.run("vref_tran", decks.vref_tran_deck(self.h, self.n, code, step_code, self.vref, enable_at,
                                                          step_at, stop), stop)
        wave = self.runner.waves("vref_tran", ["v(vref)"])
        t, v = wave["time"], wave["v(vref)"]
        half_step = 0.5 * abs(self.taps[code + 1] - self.taps[code])
        before = t < step_at
        self.items.put("vref_wake", measure.settle_time(t[before], v[before], enable_at, self.taps[code], half_step),
                       "vref_tran")
        self.items.put("vref_tau", measure.exponential_tau(t, v, step_at + 1e-9, self.taps[step_code]), "vref_tran")
        self.figure("vref_code", code)

    def wake(self):
        enable_at, stop = 1e-9, 8e-9
        self.runner.run("wake", decks.wake_deck(self.h, self.n, self.zqpu, self.vref / self.corner.vdd,
                                                self.pad_high, enable_at, stop), stop)
        wave = self.runner.waves("wake", ["v(outp)", "v(outn)", "v(pad_rx)"])
        t = wave["time"]
        times = []
        for name in ("v(outp)", "v(outn)"):
            value = wave[name]
            if abs(np.interp(0.8 * stop, t, value) - value[-1]) > 0.5e-3:
                raise MeasureError(f"wake: {name} still moves at the end of the run")
            times.append(measure.settle_time(t, value, enable_at, value[-1], 1e-3))
        self.items.put("bias_wake", measure.worst(times), "wake")
        pad = wave["v(pad_rx)"]
        if abs(pad[-1] - self.pad_high) > LEVEL_TOLERANCE:
            raise MeasureError(f"wake: pad settles at {pad[-1]:.4g} V, not at the high level {self.pad_high:.4g} V")
        self.items.put("odt_wake", measure.settle_time(t, pad, enable_at, pad[-1], 1e-3), "wake")

    # STROBE PATH

    def strobe_run(self, name, header, edges, gate_test, tail=STROBE_TAIL):
        # The strobe runs start from zero volts, as tb_strobe does, because no solver setting
        # finds their operating point at ss_cold and ff_cold, and each failed attempt costs
        # as much as the run.
        last = STROBE_FIRST + (edges - 1) * UI
        gate_times = (last + 0.15e-9, last + 0.35e-9) if gate_test else ()
        stop = last + tail
        try:
            selects = dlycode.selects(0)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"dlycode: {error}") from None
        try:
            branches = {tap: dlycode.selects(code) for tap, code in self.branches.items()}
        except (TypeError, ValueError) as error:
            raise MeasureError(f"dlycode: {error}") from None
        text, saved = decks.strobe_deck(header, self.n, self.bench_cells, self.zqpu, self.pre_cm, selects,
                                        STROBE_FIRST, edges, gate_times, stop, uic=True, branches=branches)
        self.runner.run(name, text, stop)
        wave = self.runner.waves(name, saved)
        t = wave["time"]
        start = STROBE_FIRST - 60e-12
        level = 0.5 * float(np.max(wave["v(clk)"]))

        pad, pad_sign = measure.transitions(t, wave["v(dqst_rx)"] - wave["v(dqsc_rx)"], 0.0, start)
        if pad.size != edges or not np.array_equal(pad_sign, [1 if k % 2 == 0 else -1 for k in range(edges)]):
            raise MeasureError(f"{name}: the pads cross {pad.size} times, {edges} expected")
        found = {"pad": (pad, pad_sign)}
        sent, sent_sign = measure.transitions(t, wave["v(dqst_tx)"] - wave["v(dqsc_tx)"], 0.0, start)
        if sent.size != edges or not np.array_equal(sent_sign, pad_sign):
            raise MeasureError(f"{name}: the transmit pads cross {sent.size} times, {edges} expected")
        found["pad_tx"] = (sent, sent_sign)
        branch_clocks = [f"v(clk_t{tap})" for tap in sorted(self.branches)]
        for node in ["v(dqs_ck)", "v(dqs_ckg)", "v(clk)", "v(clkb)"] + [f"v(tap{k})" for k in range(8)] + branch_clocks:
            # A line that starts from zero volts still settles when the first edges arrive, so
            # each node's strobe is taken as its first steady train after the first pad edge.
            # a branch line is only timed on the steady edges, which leaves its longer delay room in the tail
            wanted = min(edges, STROBE_STEADY.stop) if node in branch_clocks else edges
            at, sign = measure.transitions(t, wave[node], level, pad[0])
            if at.size < wanted:
                raise MeasureError(f"{name}: {node} shows {at.size} transitions, {wanted} expected")
            train, train_sign = measure.strobe_train(at, sign, wanted, UI)
            # the gate test adds two more transitions at the gate output and after it
            found[node] = (at[at >= train[0]], sign[at >= train[0]]) if node == "v(dqs_ckg)" else (train, train_sign)
        if gate_test:
            found["v(gate)"] = measure.transitions(t, wave["v(gate)"], level, start)
        return found

    def strobe(self):
        found = self.strobe_run("strobe", self.h, STROBE_EDGES, True)
        pad, _ = found["pad"]
        launch = STROBE_FIRST + UI * np.arange(STROBE_EDGES)
        steady = list(STROBE_STEADY)
        clk, clk_sign = found["v(clk)"]
        ck, _ = found["v(dqs_ck)"]
        self.strobe_arrivals = np.concatenate([clk - launch] + [
            found[f"v(clk_t{tap})"][0] - launch[:found[f"v(clk_t{tap})"][0].size] for tap in sorted(self.branches)])

        self.items.put("strobe_flight", float(np.mean((pad - launch)[steady])), "strobe")
        self.items.put("strobe_to_gate", float(np.mean((ck - pad)[steady])), "strobe")
        rising = next(k for k in steady if k % 2 == 0)
        self.items.put("strobe_polarity", int(clk_sign[rising] > 0), "strobe")

        # gate test: gate closes and opens while DQS_t is held high
        gate, gate_sign = found["v(gate)"]
        ckg, ckg_sign = found["v(dqs_ckg)"]
        if gate.size != 2 or list(gate_sign) != [-1, 1] or ckg.size < STROBE_EDGES + 2 \
                or list(ckg_sign[STROBE_EDGES:STROBE_EDGES + 2]) != [-1, 1]:
            raise MeasureError("strobe: the gate test did not close and reopen the strobe")
        self.items.put("gate_latency", float(np.mean(ckg[STROBE_EDGES:STROBE_EDGES + 2] - gate)), "strobe")

        # taps: the far tap's line and clock split, and each tap's spine delay against the far tap
        # The even sampler fires on clk rising and the odd one on clkb rising, so the fall table
        # is taken at clkb's rising edge, where the complement phase's own delay is seen.
        tap7, _ = found["v(tap7)"]
        clkb, clkb_sign = found["v(clkb)"]
        if not np.array_equal(clkb_sign, -clk_sign):
            raise MeasureError("strobe: clk and clkb do not move in opposite directions edge for edge")
        for edge, sign, clock in (("rise", 1, clk), ("fall", -1, clkb)):
            chosen = [k for k in steady if clk_sign[k] == sign]
            if not chosen:
                raise MeasureError(f"strobe: no steady {edge} edge at the sampler clock")
            far = float(np.mean((clock - pad)[chosen]))
            for k in range(8):
                tap, _ = found[f"v(tap{k})"]
                self.items.put(f"strobe_tap_{edge}_{k}", far + float(np.mean((tap - tap7)[chosen])), "strobe")
        self.strobe_delay = float(np.mean((clk - launch)[steady]))
        self.strobe_by_code = strobe_delays(found, steady, self.branches)
        # the first pulse after idle is the one that the first transition opens, at clk or clkb
        first = clk[1] - clk[0]
        later = np.mean([clk[k + 1] - clk[k] for k in steady if clk_sign[k] == clk_sign[0]])
        self.first_pulse_estimate = float(later - first)
        self.figure("strobe_delay_ps", self.strobe_delay * 1e12)
        self.figure("first_pulse_shortfall_ps", self.first_pulse_estimate * 1e12)

    # DRIFT

    def drift_header(self, name, temp=None, vdd=None):
        path = self.folder / f"header_{name}.spice"
        path.write_text(shifted_header(Path(self.h).read_text(), temp, vdd))
        return str(path)

    def data_drift_run(self, name, header, vdd):
        rise_at = decks.launch(RISE_BIT)
        stop = rise_at + self.data_delay + 80e-12
        text, saved = decks.tx_deck(header, self.n, self.bench_cells, self.zqpd, self.zqpu,
                                    self.vref / self.corner.vdd, self.victim_bits(), None, stop)
        self.runner.run(name, text, stop)
        wave = self.runner.waves(name, saved)
        return pad_to_output(wave["time"], wave["v(vic_q)"], wave["v(pad_tx)"], wave["v(outp)"] - wave["v(outn)"],
                             rise_at, vdd / 2, vdd)

    def strobe_drift_run(self, name, header):
        found = self.strobe_run(name, header, STROBE_STEADY.stop, False, drift_tail(self.strobe_arrivals))
        return strobe_delays(found, list(STROBE_STEADY), self.branches)

    def conditions(self):
        return (("temp", self.drift_header("temp", temp=self.corner.temp + DRIFT_TEMP), self.corner.vdd),
                ("vdd", self.drift_header("vdd", vdd=self.corner.vdd + DRIFT_VDD), self.corner.vdd + DRIFT_VDD))

    def data_drift(self):
        self.data_shift = {name: self.data_drift_run(f"drift_data_{name}", header, vdd) - self.data_pad_delay
                           for name, header, vdd in self.conditions()}

    def strobe_drift(self):
        self.strobe_shift = {}
        for name, header, _ in self.conditions():
            moved = self.strobe_drift_run(f"drift_strobe_{name}", header)
            self.strobe_shift[name] = {code: moved[code] - self.strobe_by_code[code] for code in moved}

    def drift(self):
        per = {"temp": DRIFT_TEMP, "vdd": DRIFT_VDD}
        codes = sorted(self.strobe_by_code)
        self.items.table("drift_code", codes, "drift", "n_drift")
        for name, key in (("temp", "drift_per_c"), ("vdd", "drift_per_v")):
            shifts = self.strobe_shift[name]
            self.items.table(key, [(shifts[code] - self.data_shift[name]) / per[name] for code in codes], "drift")
            self.figure(f"{name}_data_shift_ps", self.data_shift[name] * 1e12)
            for code in codes:
                self.figure(f"{name}_strobe_shift_code{code}_ps", shifts[code] * 1e12)

    # BLOCKS OF OTHER BENCHES

    def delay_items(self):
        try:
            delaybench = importlib.import_module("lyspod.delaybench")
        except ImportError as error:
            raise MeasureError(f"delay table: lyspod.delaybench cannot be imported ({error})") from None
        folder = self.folder / "delaybench"
        folder.mkdir(parents=True, exist_ok=True)
        table = delaybench.delay_table(self.corner, folder)
        rise, fall = delay_columns(table)
        self.items.table("dly_rise", rise, "delaybench", "n_dly")
        self.items.table("dly_fall", fall, "delaybench")
        self.items.put("first_pulse_loss", delaybench.first_pulse_loss(self.corner, folder), "delaybench")

    def zq_items(self):
        try:
            zqcells = importlib.import_module("lyspod.zqcells")
        except ImportError as error:
            raise MeasureError(f"ZQ items: lyspod.zqcells cannot be imported ({error})") from None
        found, _, _ = zqcells.characterise(self.corner, self.folder / "zqcells")
        wanted = ([f"n_{name}" for name in ("rpd", "rpu", "rrep_pu", "rrep_pd")]
                  + [f"{name}_{code}" for name in ("rpd", "rpu", "rrep_pu", "rrep_pd") for code in range(64)]
                  + ["zq_vmid", "zqcmp_offset"])
        missing = [key for key in wanted if key not in found]
        if missing:
            raise MeasureError(f"zqcells.characterise lacks {len(missing)} items, first {missing[0]}")
        for key in wanted:
            value, bench = found[key]
            self.items.put(key, value, bench)

    def stop_gaps(self):
        """Stand-ins for the items of other benches, for a draft file only."""
        stand_ins = Items()
        segment_pd = self.zq_tables["drv_segment_table"]
        segment_pu = self.zq_tables["odt_segment_table"]
        stand_ins.table("rpd", [segment_pd[code] / 5 for code in range(64)], "stopgap_zqsearch")
        stand_ins.table("rpu", [segment_pu[code] / 4 for code in range(64)], "stopgap_zqsearch")
        stand_ins.table("rrep_pu", [segment_pu[code] for code in range(64)], "stopgap_zqsearch")
        stand_ins.table("rrep_pd", [segment_pd[code] for code in range(64)], "stopgap_zqsearch")
        stand_ins.put("zq_vmid", self.corner.vdd / 2, "stopgap_ideal")
        stand_ins.put("zqcmp_offset", 0.015, "stopgap_pair_offset")
        stand_ins.table("dly_rise", [code * 2.2e-12 for code in range(256)], "stopgap_linear", "n_dly")
        stand_ins.table("dly_fall", [code * 2.2e-12 for code in range(256)], "stopgap_linear")
        stand_ins.put("first_pulse_loss", getattr(self, "first_pulse_estimate", 0.0), "stopgap_strobe")
        return stand_ins


def drift_tail(arrivals):
    """Run time after the last strobe edge for a drift run: the slowest edge of the nominal run
    at a sampler clock, with a margin. A whole line at a high code can arrive later than the
    nominal run leaves after its last steady edge, so the nominal run's length is no bound."""
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.size == 0 or not np.all(np.isfinite(arrivals)) or np.any(arrivals <= 0):
        raise MeasureError(f"strobe: edge arrivals {arrivals} make no drift tail")
    return float(arrivals.max()) + DRIFT_TAIL_MARGIN


def strobe_delays(found, steady, branches):
    """Delay from the DRAM strobe's transmit pads to the sampler clock, by delay code.

    Code 0 is the lane's line at tap 7. A line at another tap k is taken as tap 7's spine
    delay plus its own delay from tap k, so every code is referred to the lane's tap.
    """
    needed = ["pad_tx", "v(tap7)", "v(clk)"] + [f"v({node}{tap})" for tap in branches for node in ("clk_t", "tap")]
    missing = [node for node in needed if node not in found]
    if missing:
        raise MeasureError(f"strobe: no train at {', '.join(missing)}")
    sent, _ = found["pad_tx"]
    tap7, _ = found["v(tap7)"]
    clk, _ = found["v(clk)"]
    steady = list(steady)
    if not steady or max(steady) >= min(sent.size, tap7.size, clk.size):
        raise MeasureError(f"strobe: steady edges {steady} lie outside the trains found")
    delays = {0: float(np.mean(clk[steady] - sent[steady]))}
    spine = tap7[steady] - sent[steady]
    for tap, code in sorted(branches.items()):
        if code in delays:
            raise MeasureError(f"strobe: delay code {code} is measured twice")
        own, _ = found[f"v(clk_t{tap})"]
        at, _ = found[f"v(tap{tap})"]
        if max(steady) >= min(own.size, at.size):
            raise MeasureError(f"strobe: steady edges {steady} lie outside the train at tap {tap}")
        delays[code] = float(np.mean(spine + own[steady] - at[steady]))
    return delays


def pad_to_output(time, launch, pad, differential, after, launch_level, high):
    """Delay of a rising data edge from the transmit pad's mid-swing to the preamplifier output's crossing.

    The pad swings from its level just before the serialiser output moves to high, the supply
    the far termination pulls it to.
    """
    start = measure.first_crossing(time, launch, launch_level, "rise", after)
    low = measure.mean_level(time, pad, start - 50e-12, start)
    if not low < high:
        raise MeasureError(f"data pad sits at {low:.4g} V before its rise, not below {high:.4g} V")
    at_pad = measure.first_crossing(time, pad, 0.5 * (low + high), "rise", start)
    return measure.first_crossing(time, differential, 0.0, "rise", at_pad) - at_pad


def delay_columns(table):
    """Rise and fall delay against code relative to code 0, from a mapping or (code, rise, fall) rows."""
    if isinstance(table, dict):
        rise, fall = list(table["rise"]), list(table["fall"])
    else:
        rows = sorted(table)
        if [row[0] for row in rows] != list(range(len(rows))):
            raise MeasureError("delay table codes are not 0 .. n-1")
        rise, fall = [row[1] for row in rows], [row[2] for row in rows]
    if len(rise) != len(fall) or len(rise) < 2:
        raise MeasureError("delay table columns differ in length or are empty")
    rise = [value - rise[0] for value in rise]
    fall = [value - fall[0] for value in fall]
    if not all(np.isfinite(rise + fall)):
        raise MeasureError("delay table holds a value that is not finite")
    return rise, fall


# RUN

ORDER = ["vdd", "temp", "ui", "char_zqpd", "char_zqpu"]


def characterise(corner, draft=None, drift=True):
    """Every model parameter at the corner, in corner.folder/model_params.txt; drift=False leaves out the drift runs."""
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    env.write_spiceinit(folder)
    work = Characterisation(corner, folder)
    work.bench_cells.write_text(kitcells.bench_cells(lane.BENCH_CELLS))
    work.items.put("vdd", corner.vdd, "corner")
    work.items.put("temp", corner.temp, "corner")
    work.items.put("ui", UI, "corner")

    work.codes()
    work.levels()
    if drift:
        work.branches = dict(DRIFT_BRANCHES)

    # two chains of decks, so at most two ngspice runs at once
    common_mode = concurrent.futures.Future()

    def transmit_chain():
        work.tx_edges()
        work.tx_xtalk()
        if drift:
            work.data_drift()
        common_mode.result()
        work.flops()

    def receive_chain():
        try:
            work.preamp()
        except BaseException as error:
            common_mode.set_exception(error)
            raise
        common_mode.set_result(work.pre_cm)
        work.samplers()
        work.vref_levels()
        work.vref_settling()
        work.wake()
        work.strobe()
        if drift:
            work.strobe_drift()

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            chains = [pool.submit(transmit_chain), pool.submit(receive_chain)]
            failures = []
            for chain in chains:
                try:
                    chain.result()
                except MeasureError as error:
                    failures.append(str(error))
        if failures:
            raise MeasureError("; ".join(failures))
        if drift:
            work.drift()
        missing = []
        for step in (work.delay_items, work.zq_items):
            try:
                step()
            except MeasureError as error:
                missing.append(str(error))
    finally:
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        work.figure("cpu_s", cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime)
        for name, seconds in sorted(work.runner.cpu.items()):
            work.figure(f"cpu_{name}_s", seconds)
        for name, value in work.figures.items():
            say(name, value)

    comments = [f"bench characterise at corner {corner.name}, schematic (transistors), "
                f"{', '.join(f'{k} {getattr(corner, k):g}' for k in ('vdd', 'temp', 'rscale', 'cscale', 'lscale', 'wirescale'))}",
                "edge and crosstalk tables start at the nominal launch L; the neighbour is drv_pod from a kit buffer, "
                "its launch taken as the buffer crossing less ser_latency",
                "strobe taps: the far tap's line at code 0 and clock split, plus each tap's spine delay against the far tap",
                ("drift: strobe path and data path rerun at temp + 20 C and at vdd - 10 mV; data path is the transmit "
                 "pad's mid-swing to the preamplifier output crossing of a rising edge; strobe path is the DRAM "
                 "strobe's transmit pads to the sampler clock, at code 0 on the lane's line and at codes "
                 f"{', '.join(str(code) for code in sorted(DRIFT_BRANCHES.values()))} on whole lines at taps "
                 f"{', '.join(str(tap) for tap in sorted(DRIFT_BRANCHES))} referred to tap 7" if drift else
                 "drift: not run, the bench applies no drift"),
                "trim_shift is the sampler threshold at the sampler input (V), code by code"] + work.notes

    if draft is not None:
        stand_ins = work.stop_gaps()
        merged = Items(work.items)
        gaps = [key for key in stand_ins if key not in merged]
        for key in gaps:
            merged[key] = stand_ins[key]
        families = sorted({re.sub(r"_\d+$", "_*", key) for key in gaps})
        draft_comments = comments + [f"DRAFT: {', '.join(families)} are stand-ins (bench stopgap_*), not measurements"]
        paramfile.write(draft, corner.name, order_items(merged), draft_comments)

    if missing:
        raise MeasureError("; ".join(missing))
    made = folder / "model_params.txt"
    paramfile.write(made, corner.name, order_items(work.items), comments)
    return made


def order_items(items):
    ordered = Items()
    for key in ORDER:
        ordered[key] = items[key]
    for key, value in items.items():
        if key not in ordered:
            ordered[key] = value
    return ordered


# ALL CORNERS

def locked_corners():
    import tomllib
    with open(LIMITS, "rb") as file:
        return [corner["name"] for corner in tomllib.load(file).get("corner", [])]


def all_corners(outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    names = locked_corners()
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "characterise", "--corner", ",".join(names)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    for name in names:
        made = ROOT / "build" / "signoff" / "lyspodslice.sim.characterise" / "spec" / "characterise" / name / \
            "model_params.txt"
        if result.returncode != 0 or not made.is_file():
            raise MeasureError(f"corner {name}: bench characterise failed (exit {result.returncode})")
        paramfile.read(made, name)
        lines = made.read_text().splitlines()
        lines.insert(2, f"# generated by python3 -m lyspod.characterise --all-corners, from {' '.join(command)}")
        target = outdir / f"{name}.txt"
        target.write_text("\n".join(lines) + "\n")
        print(f"{target}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lyspod.characterise")
    parser.add_argument("--all-corners", metavar="OUTDIR")
    parser.add_argument("--draft", metavar="FILE")
    args = parser.parse_args(argv)
    try:
        if args.all_corners:
            all_corners(args.all_corners)
        else:
            corner = env.corner_from_env(os.environ, LIMITS)
            characterise(corner, Path(args.draft).resolve() if args.draft else None)
    except MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
