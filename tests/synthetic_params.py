"""Synthetic model parameter files for the model's own tests.

The values are shaped like the characterisation's but invented: a file made
here is a test input and never stands for a measured corner.
"""
import math
import sys
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": (0.70, 25.0, 1.0),
    "ss_hot": (0.665, 105.0, 1.25),
    "ss_cold": (0.665, -40.0, 1.2),
    "ff_cold": (0.735, -40.0, 0.8),
}

# code, s/C, s/V
DRIFT_TABLE = [(0, 0.47e-12, -1.3e-9), (64, 0.60e-12, -1.5e-9), (128, 0.73e-12, -1.7e-9)]
DRIFT_KEYS = {"n_drift"} | {f"{name}_{index}" for name in ("drift_code", "drift_per_c", "drift_per_v")
                            for index in range(len(DRIFT_TABLE))}


def _edge(time, delay, tau, smooth):
    step = np.where(time > delay, 1.0 - np.exp(-(time - delay) / tau), 0.0)
    width = max(1, int(round(smooth / (time[1] - time[0]))))
    kernel = np.ones(width) / width
    return np.convolve(step, kernel)[:time.size]


def items(corner="tt", tap_step=12e-12):
    vdd, temp, slow = CORNERS[corner]
    out = [("vdd", vdd), ("temp", temp), ("ui", 125e-12),
           ("char_zqpd", 40), ("char_zqpu", 40)]

    # DRIVER, TERMINATION AND REPLICA
    codes = np.arange(64)
    rpd = 1.0 / (1 / 80.0 + (1 / 48.0 - 1 / 80.0) / 40 * codes) * slow ** 0.3
    rpu = 1.0 / (1 / 100.0 + (1 / 60.0 - 1 / 100.0) / 40 * codes) * slow ** 0.3
    out += [(f"rpd_{i}", r) for i, r in enumerate(rpd)]
    out += [(f"rpu_{i}", r) for i, r in enumerate(rpu)]
    out += [(f"rrep_pu_{i}", 4 * r * 1.01) for i, r in enumerate(rpu)]
    out += [(f"rrep_pd_{i}", 5 * r * 0.99) for i, r in enumerate(rpd)]
    out += [("zq_vmid", vdd / 2 + 0.002), ("zqcmp_offset", 0.017)]

    # LEVELS AND LATENCIES
    rch = 21.0
    low = vdd * (rpd[40] + rch) / (rpd[40] + rch + rpu[40])
    out += [("pad_high", vdd), ("pad_low", low)]
    out += [("ser_latency", 55e-12 * slow), ("tx_pad_delay", 75e-12 * slow),
            ("strobe_to_gate", 70e-12 * slow), ("gate_latency", 25e-12 * slow)]

    # EDGE RESPONSES
    dt = 1e-12
    n_edge = 800
    time = np.arange(n_edge) * dt
    delay = 95e-12 * slow
    fall = (low - vdd) * _edge(time, delay, 18e-12 * slow, 14e-12)
    rise = (vdd - low) * _edge(time, delay, 42e-12 * slow, 14e-12)
    bump = np.exp(-((time - delay - 20e-12) / 18e-12) ** 2) - 0.35 * np.exp(
        -((time - delay - 60e-12) / 30e-12) ** 2)
    out += [("dt_edge", dt), ("n_edge", n_edge)]
    out += [(f"edge_fall_{i}", v) for i, v in enumerate(fall)]
    out += [(f"edge_rise_{i}", v) for i, v in enumerate(rise)]
    out += [(f"xtalk_fall_{i}", -0.012 * v) for i, v in enumerate(bump)]
    out += [(f"xtalk_rise_{i}", 0.010 * v) for i, v in enumerate(bump)]

    # PREAMPLIFIER
    x = np.linspace(-0.25, 0.25, 51)
    y = 0.55 * np.tanh(3.6 * x / 0.55)
    out += [("pre_vref", (vdd + low) / 2), ("n_pre_dc", x.size)]
    out += [(f"pre_dc_x_{i}", v) for i, v in enumerate(x)]
    out += [(f"pre_dc_y_{i}", v) for i, v in enumerate(y)]
    out += [("pre_cm", 0.52)]
    w_zero = 2 * math.pi * 3.0e9
    w_pole = 2 * math.pi * 7.0e9 / slow
    w_pair = 2 * math.pi * 12e9 / slow
    out += [("n_pre_zero", 1), ("pre_zero_re_0", -w_zero), ("pre_zero_im_0", 0.0)]
    out += [("n_pre_pole", 3),
            ("pre_pole_re_0", -w_pole), ("pre_pole_im_0", 0.0),
            ("pre_pole_re_1", -0.7 * w_pair), ("pre_pole_im_1", 0.714 * w_pair),
            ("pre_pole_re_2", -0.7 * w_pair), ("pre_pole_im_2", -0.714 * w_pair)]
    out += [("pre_delay", 4e-12)]

    # VREF
    out += [(f"vref_tap_{i}", vdd * (0.40 + 0.60 * i / 127)) for i in range(128)]
    out += [("vref_tau", 25e-9 * slow), ("vref_wake", 130e-9 * slow),
            ("bias_wake", 25e-9 * slow), ("odt_wake", 3e-9 * slow)]

    # SAMPLER
    trim_codes = list(range(0, 128, 8)) + [127]
    out += [("n_trim", len(trim_codes))]
    for i, code in enumerate(trim_codes):
        u = (code - 64) / 64
        out += [(f"trim_code_{i}", code), (f"trim_shift_{i}", 1.45e-3 * (code - 64) * (1 + 0.03 * u * u))]
    out += [("samp_tsample", 12e-12 * slow), ("samp_aperture", 10e-12 * slow),
            ("samp_tcq", 40e-12 * slow), ("ff_setup", 15e-12 * slow)]

    # STROBE PATH
    out += [("strobe_flight", 110e-12 * slow)]
    out += [(f"strobe_tap_rise_{k}", (560e-12 + tap_step * k) * slow) for k in range(8)]
    out += [(f"strobe_tap_fall_{k}", (561.5e-12 + tap_step * k) * slow) for k in range(8)]
    out += [("strobe_polarity", 1), ("n_dly", 256)]
    step = 2.8e-12 * slow
    dly = np.array([step * i * (1 + 0.04 * math.sin(i / 9.0)) for i in range(256)])
    dly = np.maximum.accumulate(dly)
    out += [(f"dly_rise_{i}", v) for i, v in enumerate(dly)]
    out += [(f"dly_fall_{i}", v * 1.004) for i, v in enumerate(dly)]
    out += [("first_pulse_loss", 6e-12 * slow), ("n_drift", 3)]
    for index, (code, per_c, per_v) in enumerate(DRIFT_TABLE):
        out += [(f"drift_code_{index}", code), (f"drift_per_c_{index}", per_c), (f"drift_per_v_{index}", per_v)]
    return out


def write(path, corner="tt", drop=(), change=None, file_corner=None, tap_step=12e-12):
    """Write a synthetic file, leaving out the keys in drop and replacing those in change."""
    change = dict(change or {})
    lines = ["# synthetic test input, not a measured corner", f"corner {file_corner or corner}"]
    for key, value in items(corner, tap_step):
        if key in drop:
            continue
        value = change.pop(key, value)
        lines.append(f"{key} {value if isinstance(value, str) else repr(float(value))} synthetic")
    for key, value in change.items():
        lines.append(f"{key} {value} synthetic")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


if __name__ == "__main__":
    write(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "tt",
          tap_step=float(sys.argv[3]) if len(sys.argv) > 3 else 12e-12)
