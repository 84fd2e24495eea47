#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lyspod import bits, lane, wave

RUN = ROOT / "build/signoff/lyspodslice/spec/lane/tt"


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if not match:
        raise SystemExit(f"plot_eye: no {name} in the lane's log")
    return float(match.group(1))


def label(run):
    return run.name.replace("_wirescale_2.0", ", wire loads doubled")


def folded(run):
    """Phase (UI) and preamplifier differential output (mV) of the burst, in segments of two UI."""
    log = (run / "command.log").read_text()
    latency = figure(log, "data_latency_ps") * 1e-12
    data = wave.read_wrdata(run / "lane" / "lane.txt", ["v(outp)", "v(outn)"])
    time = data["time"]
    differential = (data["v(outp)"] - data["v(outn)"]) * 1e3

    first = lane.Timing().first_edge + lane.BURST_START * lane.UI + latency - lane.UI
    window = (time >= first + lane.UI) & (time < first + (lane.BURST_BITS + 1) * lane.UI)

    # FOLD ON THE CROSSINGS
    # Folding on data_latency_ps alone left the tt crossings a quarter UI off 0 and 1, so the fold is
    # placed by the waveform's own zero crossings (their circular mean).
    crossings = np.concatenate([bits.crossings(time[window], differential[window], 0.0, edge)
                                for edge in ("rise", "fall")])
    if crossings.size == 0:
        raise SystemExit(f"plot_eye: the preamplifier output never crosses zero in the burst of {run}")
    angle = np.angle(np.mean(np.exp(2j * np.pi * crossings / lane.UI)))
    edge = angle / (2 * np.pi) * lane.UI
    phase = ((time[window] - edge + lane.UI / 2) % (2 * lane.UI)) / lane.UI - 0.5
    cut = np.flatnonzero(np.diff(phase) < 0) + 1
    return zip(np.split(phase, cut), np.split(differential[window], cut))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", action="append", help="a lane bench run folder at one corner, once per panel")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/eyes_corners.png"))
    args = parser.parse_args()
    runs = [Path(run) for run in (args.run or [RUN])]

    columns = min(len(runs), 2)
    rows = -(-len(runs) // columns)
    fig, axes = plt.subplots(rows, columns, figsize=(5 * columns, 3.4 * rows), dpi=80, squeeze=False,
                             sharey=True)
    for axis, run in zip(axes.flat, runs):
        for segment_time, segment_value in folded(run):
            axis.plot(segment_time, segment_value, color="tab:blue", linewidth=0.5, alpha=0.6)
        axis.set_title(f"{label(run)}, {lane.BURST_BITS} bits", fontsize=10)
        axis.grid(alpha=0.3)
    for axis in axes.flat[len(runs):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("time (UI, eye centres at 0.5 and 1.5)")
    for axis in axes[:, 0]:
        axis.set_ylabel("outp - outn (mV)")
    fig.suptitle("Preamplifier output, transistor lane (schematic)", fontsize=11)
    fig.tight_layout()
    fig.savefig(args.out)


if __name__ == "__main__":
    main()
