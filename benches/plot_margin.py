#!/usr/bin/env python3
import argparse
import math
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc

from lyspod import slicesim
from lyspod.errors import MeasureError

DQ = 8
JITTER = 2e-12               # rms, as in the model's margin
Q_MODEL = 7.03               # allowance factor the model takes off each side
BER = 1e-12
SCAN_LINE = re.compile(r"^scan (\S+) ps: (\S+) errors in (\S+) bits$")
MARGIN_LINE = re.compile(r"^margin dq (\d+) +(even|odd): (\S+) UI, setup (\S+) ps, hold (\S+) ps, ")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# MODEL LOG
def read_scan(text):
    """Offsets (s), error counts and bit counts of the scan lines, in scan order."""
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("scan "):
            continue
        match = SCAN_LINE.match(line)
        if not match:
            raise MeasureError(f"garbled scan line {line!r}")
        try:
            offset = float(match.group(1))
            errors = int(match.group(2))
            bits = int(match.group(3))
        except ValueError:
            raise MeasureError(f"garbled scan line {line!r}") from None
        if not math.isfinite(offset) or errors < 0 or bits <= 0:
            raise MeasureError(f"scan line out of range {line!r}")
        rows.append((offset * 1e-12, errors, bits))
    figures = slicesim.parse_figures(text, ["scan_points"])
    if len(rows) < 3 or len(rows) != int(figures["scan_points"]):
        raise MeasureError(f"{len(rows)} scan lines, scan_points = {figures['scan_points']:.0f}")
    offsets = np.array([row[0] for row in rows])
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("scan offsets are not increasing")
    return offsets, np.array([row[1] for row in rows]), np.array([row[2] for row in rows])


def read_margins(text):
    """Setup and hold (s) of every sampler as printed by the model, keyed by (dq, 'even' or 'odd')."""
    margins = {}
    for line in text.splitlines():
        match = MARGIN_LINE.match(line.strip())
        if not match:
            continue
        key = (int(match.group(1)), match.group(2))
        try:
            setup, hold = float(match.group(4)) * 1e-12, float(match.group(5)) * 1e-12
        except ValueError:
            raise MeasureError(f"garbled margin line {line.strip()!r}") from None
        if not (math.isfinite(setup) and math.isfinite(hold)):
            raise MeasureError(f"garbled margin line {line.strip()!r}")
        if key in margins:
            raise MeasureError(f"margin of dq {key[0]} {key[1]} is printed twice")
        margins[key] = (setup, hold)
    missing = [f"dq {k} {side}" for k in range(DQ) for side in ("even", "odd") if (k, side) not in margins]
    if missing:
        raise MeasureError(f"no margin line for {', '.join(missing)}")
    return margins


# SCAN WINDOW
def error_free_window(offsets, errors):
    """First and last offset of the run of error-free points that holds the trained point (offset 0).
    The run must end in a failing point on both sides."""
    offsets = np.asarray(offsets, dtype=float)
    errors = np.asarray(errors)
    centre = int(np.argmin(np.abs(offsets)))
    if errors[centre] != 0:
        raise MeasureError(f"{errors[centre]} errors at the trained point ({offsets[centre] * 1e12:.1f} ps)")
    low = centre
    while low > 0 and errors[low - 1] == 0:
        low -= 1
    high = centre
    while high < len(errors) - 1 and errors[high + 1] == 0:
        high += 1
    if low == 0 or high == len(errors) - 1:
        raise MeasureError("the scan does not reach a failing point on both sides")
    return offsets[low], offsets[high]


# ESTIMATED BATHTUB
def q_function(x):
    return 0.5 * erfc(np.asarray(x, dtype=float) / math.sqrt(2.0))


def failing_edges(margins, jitter=JITTER, q=Q_MODEL):
    """Offsets at which the worst voltage margin meets the noise floor, on the early and the late
    side. The model's setup and hold already have q x jitter taken off, so it is added back.
    Every sampler moves with the strobe, so the latest early edge and the earliest late edge count."""
    early = max(-(setup + q * jitter) for setup, _ in margins.values())
    late = min(hold + q * jitter for _, hold in margins.values())
    return early, late


def bathtub(offsets, early, late, jitter=JITTER):
    """Error ratio against strobe offset with Gaussian jitter on both failing edges."""
    offsets = np.asarray(offsets, dtype=float)
    return q_function((offsets - early) / jitter) + q_function((late - offsets) / jitter)


def width_at(early, late, level=BER, jitter=JITTER):
    """Both offsets at which the bathtub falls to level, and the width between them."""
    centre = (early + late) / 2
    if bathtub(centre, early, late, jitter) >= level:
        raise MeasureError(f"the estimated bathtub does not reach {level:g}")

    def excess(offset):
        return math.log(bathtub(offset, early, late, jitter)) - math.log(level)

    left = brentq(excess, early - 5 * jitter, centre, xtol=1e-16)
    right = brentq(excess, centre, late + 5 * jitter, xtol=1e-16)
    return left, right, right - left


# PLOT
def plot(out, offsets, errors, bits, window, edges, opening, margin_ui, ui, params, run):
    span = np.linspace(offsets[0], offsets[-1], 801)
    ber = np.clip(bathtub(span, *edges), 1e-18, 1.0)
    ps = 1e12

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.axvspan(window[0] * ps, window[1] * ps, color="tab:green", alpha=0.15, linewidth=0)
    failing = errors > 0
    top.semilogy(offsets[failing] * ps, errors[failing] / bits[failing], "o", color="tab:red",
                 markersize=2.5, label="errors / bits")
    top.semilogy(offsets[~failing] * ps, np.full((~failing).sum(), 0.5 / bits.min()), "o",
                 color="tab:green", markersize=2.5, label="no errors")
    top.set_ylim(0.2 / bits.min(), 1.0)
    top.set_ylabel("error ratio", fontsize=7)
    top.set_title(f"Model at ss_hot, parameters {params}: PRBS7 errors over 8 DQ, "
                  f"at least {bits.min()} bits a point\nerror-free {(window[1] - window[0]) * ps:.0f} ps "
                  f"({(window[1] - window[0]) / ui:.2f} UI) with every trained code held", fontsize=7)
    top.legend(fontsize=6, loc="upper center")

    bottom.semilogy(span * ps, ber, color="tab:blue", linewidth=1.0, label="estimate")
    bottom.axhline(BER, color="grey", linewidth=0.6, linestyle="--")
    bottom.annotate("", xy=(opening[0] * ps, BER), xytext=(opening[1] * ps, BER),
                    arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    bottom.text((opening[0] + opening[1]) / 2 * ps, BER * 30,
                f"{opening[2] * ps:.1f} ps ({opening[2] / ui:.2f} UI) at 1e-12", ha="center", fontsize=7)
    for index, edge in enumerate(window):
        bottom.axvline(edge * ps, color="tab:green", linewidth=0.6, linestyle=":",
                       label="error-free scan" if index == 0 else None)
    bottom.legend(fontsize=6, loc="upper center")
    bottom.set_ylim(1e-16, 1.0)
    bottom.set_ylabel("estimated BER", fontsize=7)
    bottom.set_xlabel("strobe offset from the trained point (ps)", fontsize=7)
    bottom.set_title(f"Model estimate from setup and hold at the trained point, 2 ps rms jitter, "
                     f"margin_ui {margin_ui:.3f}", fontsize=7)
    for axes in (top, bottom):
        axes.tick_params(labelsize=6)
        axes.grid(alpha=0.3, linewidth=0.5)
    figure.text(0.99, 0.005, f"generated by benches/plot_margin.py, run {run}", ha="right", fontsize=5,
                color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "model/params/ss_hot.txt"))
    parser.add_argument("--work", default=str(ROOT / "build/plot_margin"))
    parser.add_argument("--binary", help="a tb_slice already built from these sources")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/margin_ss_hot.png"))
    parser.add_argument("--from-ps", type=float, default=-80.0)
    parser.add_argument("--to-ps", type=float, default=80.0)
    parser.add_argument("--step-ps", type=float, default=2.0)
    parser.add_argument("--bits", type=int, default=4096, help="PRBS bits a point on each DQ")
    args = parser.parse_args()

    params = Path(args.params).resolve()
    if slicesim.params_corner(params) != "ss_hot":
        raise MeasureError(f"{params} is not written at ss_hot")
    ui = slicesim.params_value(params, "ui")
    shown = params.relative_to(ROOT) if params.is_relative_to(ROOT) else params

    # MODEL RUN
    start = cpu_seconds()
    work = Path(args.work).resolve()
    binary = Path(args.binary) if args.binary else slicesim.build(work)
    text = slicesim.run(binary, params, work, "scan", "scan.log", scan_from_ps=args.from_ps,
                        scan_to_ps=args.to_ps, scan_step_ps=args.step_ps, scan_bits=args.bits)
    figures = slicesim.parse_figures(text, slicesim.code_names() + slicesim.STATUS + ["margin_ui"])
    flags = [name for name in slicesim.STATUS if figures[name]]
    if flags:
        raise MeasureError(f"training at ss_hot ended with {', '.join(flags)} set")
    offsets, errors, bits = read_scan(text)
    margins = read_margins(text)
    took = cpu_seconds() - start

    # FIGURES
    window = error_free_window(offsets, errors)
    edges = failing_edges(margins)
    opening = width_at(*edges)
    margin_ui = figures["margin_ui"]
    free = window[1] - window[0]
    print(f"run = {work}")
    print(f"scan_window_ps = {free * 1e12:.1f}")
    print(f"scan_window_ui = {free / ui:.3f}")
    print(f"scan_first_ps = {window[0] * 1e12:.1f}")
    print(f"scan_last_ps = {window[1] * 1e12:.1f}")
    print(f"scan_bits_least = {bits.min()}")
    print(f"estimate_early_edge_ps = {edges[0] * 1e12:.1f}")
    print(f"estimate_late_edge_ps = {edges[1] * 1e12:.1f}")
    print(f"estimate_width_ps = {opening[2] * 1e12:.1f}")
    print(f"estimate_width_ui = {opening[2] / ui:.3f}")
    print(f"margin_ui = {margin_ui:.4f}")
    print(f"run_cpu_s = {took:.1f}")

    run = work.relative_to(ROOT) if work.is_relative_to(ROOT) else work
    plot(args.out, offsets, errors, bits, window, edges, opening, margin_ui, ui, shown, run)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        raise SystemExit(f"plot_margin: {problem}")
