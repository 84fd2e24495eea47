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

RUN = ROOT / "build/signoff/lyspodslice.sim.lane/spec/lane/tt"


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if not match:
        raise SystemExit(f"plot_eye: no {name} in the lane's log")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(RUN), help="the lane bench's run folder at one corner")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/eye_tt.png"))
    args = parser.parse_args()

    run = Path(args.run)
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
        raise SystemExit("plot_eye: the preamplifier output never crosses zero in the burst")
    angle = np.angle(np.mean(np.exp(2j * np.pi * crossings / lane.UI)))
    edge = angle / (2 * np.pi) * lane.UI
    phase = ((time[window] - edge + lane.UI / 2) % (2 * lane.UI)) / lane.UI - 0.5
    cut = np.flatnonzero(np.diff(phase) < 0) + 1

    plt.figure(figsize=(6, 4), dpi=100)
    for segment_time, segment_value in zip(np.split(phase, cut), np.split(differential[window], cut)):
        plt.plot(segment_time, segment_value, color="tab:blue", linewidth=0.6, alpha=0.6)
    plt.xlabel("time (UI, eye centres at 0.5 and 1.5)")
    plt.ylabel("outp - outn (mV)")
    plt.title(f"Preamplifier output, transistor lane, tt, {lane.BURST_BITS} bits")
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(args.out)


if __name__ == "__main__":
    main()
