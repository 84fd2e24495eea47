#!/usr/bin/env python3
import argparse
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "interposer.sp"

# LINE PER MM
LENGTH_MM = 2.0
# The line is about 16 ps long, so a plain ladder holds both its delay and its coupling
# and needs no T line behind it.
SECTIONS = 24
INDUCTANCE = 0.32e-9        # external loop inductance, H/mm
C_GROUND = 0.17e-12         # F/mm
C_MUTUAL = 0.02e-12         # to each neighbour, F/mm
K_MUTUAL = 0.12             # inductive coupling of neighbours
TAN_DELTA = 0.004
F_DIELECTRIC = 10e9         # where the dielectric branch matches TAN_DELTA exactly
F_SKIN = 10e9               # resistance ratio sqrt(1 + f/F_SKIN)

# FIT TARGET
F_LOSS = 4e9
LOSS_DB = 2.0
PORT = 50.0
LINES = ("a", "v", "b")
VICTIM = 1


def skin_ratio(freq):
    return np.sqrt(1.0 + freq / F_SKIN)


def fit_skin():
    """Two parallel R-L sections fitted to the excess resistance, per ohm of DC resistance."""
    freq = np.logspace(8, 10.3, 100)
    omega = 2 * np.pi * freq
    target = skin_ratio(freq) - 1.0

    def excess(log_params):
        r1, t1, r2, t2 = np.exp(log_params)
        total = 0.0
        for r, tau in ((r1, t1), (r2, t2)):
            x = (omega * tau) ** 2
            total = total + r * x / (1 + x)
        return total

    start = np.log([0.3, 1 / (2 * np.pi * 3e9), 1.5, 1 / (2 * np.pi * 30e9)])
    result = least_squares(lambda p: (excess(p) - target) / (1 + target), start)
    r1, t1, r2, t2 = np.exp(result.x)
    worst = np.max(np.abs(result.fun))
    return {"r1": r1, "l1": r1 * t1, "r2": r2, "l2": r2 * t2, "worst": worst}


def section_values(r_dc, skin, rscale=1.0, lscale=1.0, cscale=1.0):
    """Element values of one section of every line, in ohm, henry and farad."""
    step = LENGTH_MM / SECTIONS
    c_total = (C_GROUND + 2 * C_MUTUAL) * step
    c_dielectric = 2 * TAN_DELTA * c_total
    return {
        "r0": r_dc * step * rscale,
        "r1": skin["r1"] * r_dc * step * rscale,
        "l1": skin["l1"] * r_dc * step * lscale,
        "r2": skin["r2"] * r_dc * step * rscale,
        "l2": skin["l2"] * r_dc * step * lscale,
        "l0": INDUCTANCE * step * lscale,
        "c_ground": C_GROUND * step * cscale,
        "c_mutual": C_MUTUAL * step * cscale,
        "c_dielectric": c_dielectric * cscale,
        "r_dielectric": rscale / (2 * np.pi * F_DIELECTRIC * c_dielectric),
    }


def line_matrices(values, omega, coupled):
    """Series impedance and shunt admittance of one section, 3 x 3 for three lines or 1 x 1."""
    z_line = (values["r0"]
              + 1 / (1 / values["r1"] + 1 / (1j * omega * values["l1"]))
              + 1 / (1 / values["r2"] + 1 / (1j * omega * values["l2"])))
    y_dielectric = 1 / (values["r_dielectric"] + 1 / (1j * omega * values["c_dielectric"]))
    y_ground = 1j * omega * values["c_ground"] + y_dielectric
    y_mutual = 1j * omega * values["c_mutual"]
    if not coupled:
        z = np.array([[z_line + 1j * omega * values["l0"]]])
        y = np.array([[y_ground + 2 * y_mutual]])
        return z, y

    inductance = values["l0"] * np.array([[1, K_MUTUAL, 0], [K_MUTUAL, 1, K_MUTUAL], [0, K_MUTUAL, 1]])
    z = z_line * np.eye(3) + 1j * omega * inductance

    # outer lines see their outer neighbour as a quiet line
    y = np.diag([y_ground + 2 * y_mutual] * 3).astype(complex)
    y[0, 1] = y[1, 0] = y[1, 2] = y[2, 1] = -y_mutual
    return z, y


def port_responses(values, freq, coupled=True, driven=VICTIM):
    """Near- and far-end port voltages, as 2 V / Vs, with every port on PORT ohms."""
    size = 3 if coupled else 1
    near = np.zeros((len(freq), size), complex)
    far = np.zeros((len(freq), size), complex)
    identity = np.eye(size)
    for index, f in enumerate(freq):
        omega = 2 * np.pi * max(f, 1.0)
        z, y = line_matrices(values, omega, coupled)
        series = np.block([[identity, z], [0 * identity, identity]])
        half_shunt = np.block([[identity, 0 * identity], [y / 2, identity]])
        shunt = np.block([[identity, 0 * identity], [y, identity]])
        chain = half_shunt.copy()
        for section in range(SECTIONS):
            chain = chain @ series @ (half_shunt if section == SECTIONS - 1 else shunt)
        a, b = chain[:size, :size], chain[:size, size:]
        c, d = chain[size:, :size], chain[size:, size:]
        source = np.zeros(size)
        source[driven if coupled else 0] = 1.0
        head = a + b / PORT
        v_far = np.linalg.solve(head + PORT * (c + d / PORT), source)
        near[index] = 2 * head @ v_far
        far[index] = 2 * v_far
    return near, far


def victim_loss_db(r_dc, skin, freq=F_LOSS, coupled=True, scale=1.0):
    values = section_values(r_dc, skin, scale, scale, scale)
    _, far = port_responses(values, np.array([freq]), coupled)
    return -20 * np.log10(abs(far[0, VICTIM if coupled else 0]))


def fit_resistance(skin):
    return brentq(lambda r: victim_loss_db(r, skin) - LOSS_DB, 0.5, 60.0, xtol=1e-6)


def number(value):
    return f"{value:.6g}"


def render(r_dc, skin):
    values = section_values(r_dc, skin)
    step = LENGTH_MM / SECTIONS
    loss = {name: victim_loss_db(r_dc, skin, scale=scale)
            for name, scale in (("tt", 1.0), ("ss", 1.15), ("ff", 0.85))}
    loss_single = victim_loss_db(r_dc, skin, coupled=False)
    r_4g = r_dc * skin_ratio(F_LOSS)
    lines = [
        "* Generated by channel/fit.py from its per-mm line values; edit those and rerun, not this file.",
        "*",
        f"* 2 mm fine-pitch interposer line, {SECTIONS} sections of {step * 1e3:.4g} um each",
        "* Values stand for copper about 2 um wide and 1 um thick at 4 um pitch in oxide.",
        f"* R dc {r_dc:.4g} Ohm/mm (fitted), {r_4g:.4g} Ohm/mm at 4 GHz, ratio sqrt(1 + f/{F_SKIN / 1e9:g} GHz)",
        f"* L {INDUCTANCE * 1e9:.4g} nH/mm external, plus internal inductance of the skin branch",
        f"* C {C_GROUND * 1e12:.4g} pF/mm to ground, {C_MUTUAL * 1e12:.4g} pF/mm to each neighbour, K {K_MUTUAL:g}",
        f"* tan delta {TAN_DELTA:g} at {F_DIELECTRIC / 1e9:g} GHz",
        f"* loss at 4 GHz between 50 Ohm ports: {loss['tt']:.3f} dB tt, {loss['ss']:.3f} dB at 1.15x, "
        f"{loss['ff']:.3f} dB at 0.85x, {loss_single:.3f} dB for interposer1 at tt",
        f"* skin fit worst error {skin['worst'] * 100:.2f} % of R(f) from 0.1 to 20 GHz",
        "",
    ]

    def resistor(name, a, b, value):
        return f"{name} {a} {b} {{{number(value)}*rscale}}"

    def inductor(name, a, b, value):
        return f"{name} {a} {b} {{{number(value)}*lscale}}"

    def capacitor(name, a, b, value):
        return f"{name} {a} {b} {{{number(value)}*cscale}}"

    def node(line, k, ports):
        if k == 0:
            return ports[0]
        if k == SECTIONS:
            return ports[1]
        return f"{line}{k}"

    def series(line, k, ports):
        start, end = node(line, k - 1, ports), node(line, k, ports)
        inner = [f"{line}{k}_s1", f"{line}{k}_s2", f"{line}{k}_s3"]
        return [
            resistor(f"R{line}{k}", start, inner[0], values["r0"]),
            resistor(f"R{line}{k}_1", inner[0], inner[1], values["r1"]),
            inductor(f"L{line}{k}_1", inner[0], inner[1], values["l1"]),
            resistor(f"R{line}{k}_2", inner[1], inner[2], values["r2"]),
            inductor(f"L{line}{k}_2", inner[1], inner[2], values["l2"]),
            inductor(f"L{line}{k}", inner[2], end, values["l0"]),
        ]

    def shunt(line, k, ports, c_ground):
        weight = 0.5 if k in (0, SECTIONS) else 1.0
        here = node(line, k, ports)
        return [
            capacitor(f"C{line}{k}", here, "gnd", c_ground * weight),
            resistor(f"R{line}{k}_d", here, f"{line}{k}_d", values["r_dielectric"] / weight),
            capacitor(f"C{line}{k}_d", f"{line}{k}_d", "gnd", values["c_dielectric"] * weight),
        ]

    # three coupled lines
    ports = {"a": ("a_in", "a_out"), "v": ("v_in", "v_out"), "b": ("b_in", "b_out")}
    lines += [".subckt interposer3 a_in v_in b_in a_out v_out b_out gnd", ""]
    for line in LINES:
        c_ground = values["c_ground"] + (values["c_mutual"] if line != "v" else 0.0)
        lines.append(f"* LINE {line.upper()}")
        for k in range(1, SECTIONS + 1):
            lines += series(line, k, ports[line])
        for k in range(SECTIONS + 1):
            lines += shunt(line, k, ports[line], c_ground)
        lines.append("")

    lines.append("* COUPLING")
    for k in range(SECTIONS + 1):
        weight = 0.5 if k in (0, SECTIONS) else 1.0
        for neighbour in ("a", "b"):
            lines.append(capacitor(f"C{neighbour}v{k}", node(neighbour, k, ports[neighbour]),
                                   node("v", k, ports["v"]), values["c_mutual"] * weight))
    for k in range(1, SECTIONS + 1):
        for neighbour in ("a", "b"):
            lines.append(f"K{neighbour}v{k} L{neighbour}{k} Lv{k} {K_MUTUAL:g}")
    lines += [".ends interposer3", ""]

    # one uncoupled line with the same capacitance to ground
    single = ("in", "out")
    lines += [".subckt interposer1 in out gnd", ""]
    for k in range(1, SECTIONS + 1):
        lines += series("s", k, single)
    for k in range(SECTIONS + 1):
        lines += shunt("s", k, single, values["c_ground"] + 2 * values["c_mutual"])
    lines += [".ends interposer1", ""]
    return "\n".join(lines)


def generate():
    skin = fit_skin()
    r_dc = fit_resistance(skin)
    return r_dc, skin, render(r_dc, skin)


def main():
    parser = argparse.ArgumentParser(description="Fit the interposer ladder and write its netlist.")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()

    r_dc, skin, text = generate()
    args.output.write_text(text)
    elements = sum(1 for line in text.splitlines() if line[:1] in ("R", "L", "C", "K"))
    print(f"r_dc = {r_dc:.4f} Ohm/mm")
    print(f"loss_tt = {victim_loss_db(r_dc, skin):.4f} dB")
    print(f"elements = {elements}")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
