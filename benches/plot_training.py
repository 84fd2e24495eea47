#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lyspod import slicesim
from lyspod.errors import MeasureError

DQ = 8


def read_trace(path):
    """Columns of a training trace written by tb_slice +trace, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no training trace")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasureError(f"{path}: the trace holds no change of code")
    names = lines[0].split()
    if names[:3] != ["time_us", "zqpd", "zqpu"] or len(names) != 3 + 4 * DQ:
        raise MeasureError(f"{path}: header is not the training trace's")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numbers: {line!r}") from None
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "model/params/tt.txt"))
    parser.add_argument("--work", default=str(ROOT / "build/plot_training"))
    parser.add_argument("--out", default=str(ROOT / "doc/plots/training_tt.png"))
    args = parser.parse_args()

    # MODEL RUN
    work = Path(args.work).resolve()
    trace = work / "trace.txt"
    trained = slicesim.train(args.params, work, trace=trace)
    columns = read_trace(trace)
    time = columns["time_us"]

    # PLOT
    figure, axes = plt.subplots(3, 1, figsize=(7.5, 6.5), sharex=True)
    for k in range(DQ):
        axes[0].step(time, columns[f"delay{k}"], where="post", linewidth=0.6, label=f"DQ{k}")
        axes[1].step(time, columns[f"vref{k}"], where="post", linewidth=0.6)
        axes[2].step(time, columns[f"trim_even{k}"], where="post", linewidth=0.6)
    axes[2].step(time, columns["zqpd"], where="post", color="black", linewidth=1.0, label="zqpd")
    axes[2].step(time, columns["zqpu"], where="post", color="grey", linewidth=1.0, label="zqpu")
    axes[0].set_ylabel("delay code")
    axes[1].set_ylabel("Vref code")
    axes[2].set_ylabel("trim (even), ZQ")
    axes[2].set_xlabel("simulated time (us)")
    axes[0].legend(ncol=4, fontsize=6, loc="upper right")
    axes[2].legend(fontsize=6, loc="upper right")
    axes[0].set_title(f"Training on the model at tt, {trained['train_time_us']:.1f} us "
                      f"(model, parameters {Path(args.params).name})", fontsize=9)
    figure.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        raise SystemExit(f"plot_training: {problem}")
