#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lyspod import channel  # noqa: E402

OUTPUT = channel.ROOT / "doc" / "plots" / "channel_loss.png"
STOP = 16e9
POINTS = 321
MARK = 4e9


def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-12))


def main():
    with tempfile.TemporaryDirectory() as workdir:
        through = channel.ladder_ac(Path(workdir) / "victim", stop=STOP, points=POINTS)
        aggressor = channel.ladder_ac(Path(workdir) / "aggressor", drive="a_in", stop=STOP, points=POINTS)

    freq = through["frequency"].real
    loss = -db(channel.s21(through["v(src)"], through["v(v_out)"]))
    near = db(channel.s21(aggressor["v(src)"], aggressor["v(v_in)"]))
    far = db(channel.s21(aggressor["v(src)"], aggressor["v(v_out)"]))
    loss_mark = channel.loss_db(freq, channel.s21(through["v(src)"], through["v(v_out)"]), MARK)

    figure, left = plt.subplots(figsize=(6, 4), dpi=100)
    left.plot(freq / 1e9, loss, color="C0", label="victim insertion loss")
    left.plot([MARK / 1e9], [loss_mark], "o", color="C0")
    left.annotate(f"{loss_mark:.2f} dB at 4 GHz", (MARK / 1e9, loss_mark),
                  textcoords="offset points", xytext=(8, -14))
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("insertion loss (dB)")
    left.set_xlim(0, STOP / 1e9)
    left.set_ylim(0, np.ceil(loss.max()) + 1)
    left.grid(True, alpha=0.3)

    right = left.twinx()
    right.plot(freq[1:] / 1e9, near[1:], color="C1", label="near-end crosstalk from a")
    right.plot(freq[1:] / 1e9, far[1:], color="C2", label="far-end crosstalk from a")
    right.set_ylabel("crosstalk (dB)")
    right.set_ylim(-70, 0)

    handles = left.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    left.legend(handles, [h.get_label() for h in handles], loc="lower right", fontsize=8)
    left.set_title("2 mm interposer ladder, tt, 50 Ohm ports", fontsize=10)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
