import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from budget import energy, pipeak

AC_RUN = "sign-off run of commit f5e22c9, preamp_ac transistor AC bench, schematic"
AC_MEASURED = {"ss_hot": (19.40e9, 2.19), "ss_cold": (21.4e9, 2.28)}
SPREAD = {"ss": 2.21, "ff": 3.27}   # Cg/Cd at the corner with the dummy gates' own spread


def ghz(hertz):
    return f"{hertz / 1e9:.2f}"


def db(level):
    return "none" if level is None else f"{level:+.2f}"


def reference_report():
    peaked = pipeak.measure(pipeak.ideal_pi())
    flat = pipeak.measure(pipeak.ideal_pi(short=True))
    print("PI-PEAKING LOAD, BUDGET")
    print()
    print(f"Reference network: Rd = {pipeak.RD:.0f} Ohm, Cd = {pipeak.CD_DESIGN * 1e15:.1f} fF, "
          f"Cg/Cd = {pipeak.REFERENCE_RATIO:.1f}, Ld1, Ls1, Ld2 = {pipeak.LD1_FACTOR:.2f}, "
          f"{pipeak.LS1_FACTOR:.2f}, {pipeak.LD2_FACTOR:.2f} Rd^2 Cd, no Q resistors")
    print(f"  bandwidth {ghz(peaked.bandwidth)} GHz, inductors shorted (Rd1 || Rd2 with Cd + Cg) "
          f"{ghz(flat.bandwidth)} GHz")
    print(f"  enhancement {peaked.bandwidth / flat.bandwidth:.2f}, peaking {db(peaked.peak_db)} dB, "
          f"mid-band dip {db(peaked.dip_db)} dB, ripple {peaked.peak_db - peaked.dip_db:.2f} dB")
    print("  Both figures are reproduced: the specification's 2 dB flatness is the ripple from peak to dip,")
    print("  and the 1.3 dB of the architecture (Blocks) is the peaking over DC.")
    print()


def built_report():
    ratio = pipeak.built_ratio()
    coils = ", ".join(f"{inductance * 1e9:.3f}" for inductance in pipeak.BUILT_COILS.values())
    print(f"Built load: Rd = {pipeak.RD:.0f} Ohm, coils {coils} nH with Q = {pipeak.Q:.0f} at 4 GHz, "
          "10 fF/nH split over both ends, 0.15 fF wires")
    print(f"  Cd = {pipeak.drain_total(1.0) * 1e15:.1f} fF at tt, Cg = {pipeak.OUTPUT_BUILT * 1e15:.1f} fF, "
          f"Cg/Cd = {ratio:.2f} (rx_front note, against 2.6 in the architecture, Blocks)")
    print("  Passives at rscale = lscale = cscale = 1.0 (tt), 1.15 (ss), 0.85 (ff). Device capacitance does "
          "not scale, so the sweep holds it and gives Cg/Cd at tt and at the corner.")
    print()
    header = f"{'Corner':<7}{'Cg/Cd tt':>9}{'Cg/Cd':>7}{'BW (GHz)':>10}{'shorted (GHz)':>15}{'ratio':>7}" \
             f"{'peak (dB)':>11}{'dip (dB)':>10}"
    print("Cg/Cd sweep, budget:")
    print(header)
    points = pipeak.sweep(ratio)
    for point in points:
        print(f"{point.corner:<7}{point.ratio_tt:>9.2f}{point.ratio:>7.2f}{ghz(point.peaked.bandwidth):>10}"
              f"{ghz(point.flat.bandwidth):>15}{point.enhancement:>7.2f}{db(point.peaked.peak_db):>11}"
              f"{db(point.peaked.dip_db):>10}")
    print()

    worst = pipeak.worst_ratio(points)
    dip = pipeak.deepest_dip(points)
    print(f"Lowest ratio {worst.enhancement:.2f} ({worst.corner}, Cg/Cd {worst.ratio_tt:.2f} at tt)")
    if dip is not None:
        print(f"Deepest mid-band dip {db(dip.peaked.dip_db)} dB ({dip.corner}, Cg/Cd {dip.ratio_tt:.2f} at tt)")
    under = [point for point in points if point.enhancement < 2.0]
    dipped = [point for point in points
              if point.peaked.dip_db is not None and point.peaked.dip_db <= pipeak.HALF_POWER_DB]
    print(f"Points under the specification's preamp_bw_ratio of 2.0: {len(under)} of {len(points)}")
    print(f"Points with a mid-band dip reaching -3 dB: {len(dipped)} of {len(points)}")
    limits = ", ".join(f"{corner} {pipeak.ratio_limit(corner):.2f}" for corner in pipeak.CORNERS)
    print(f"Cg/Cd at tt where the ratio falls to 2.0: {limits}")
    print()

    print("Cg/Cd at the corner with the dummy gates' own spread (design notes, Receiver):")
    for corner, spread in SPREAD.items():
        point = pipeak.built_point(corner, pipeak.device_cg(spread, pipeak.CORNERS[corner]))
        print(f"  {corner} at Cg/Cd {point.ratio:.2f}: {ghz(point.peaked.bandwidth)} GHz, ratio "
              f"{point.enhancement:.2f}, peak {db(point.peaked.peak_db)} dB, dip {db(point.peaked.dip_db)} dB")
    print()

    design = pipeak.built_point("ss", pipeak.device_cg(ratio))
    print(f"At ss beside the {AC_RUN}:")
    print(f"  {'':<34}{'BW (GHz)':>9}{'ratio':>7}")
    print(f"  {'budget, passive load':<34}{ghz(design.peaked.bandwidth):>9}{design.enhancement:>7.2f}")
    for corner, (bandwidth, enhancement) in AC_MEASURED.items():
        print(f"  {'preamp_ac at ' + corner + ', schematic':<34}{ghz(bandwidth):>9}{enhancement:>7.2f}")
    print("  The budget's load has ideal Cd and Cg and no pad, pair or degeneration, so it runs far wider.")
    print()


def energy_report():
    parts = energy.blocks()
    supplies = energy.by_supply(parts)
    print("ENERGY PER BIT AT TT, BUDGET AGAINST THE LANE")
    print()
    print(f"{energy.BITS} PRBS7 bits over {energy.WINDOW * 1e9:.1f} ns at {energy.VDD:.2f} V, "
          f"low level through {energy.DRIVER:.0f} + {energy.TRACE:.1f} + {energy.ODT:.0f} Ohm "
          "(driver, trace, termination)")
    print()
    print(f"{'Block':<37}{'Supply':<10}{'Budget (pJ)':>12}{'pJ/bit':>8}  Basis")
    for block in parts:
        share = energy.share(block.supply) * block.joules / energy.BITS * 1e12
        print(f"{block.name:<37}{block.supply:<10}{block.joules * 1e12:>12.3f}{share:>8.3f}  {block.basis}")
    print()
    print(f"Measured: {energy.MEASURED_RUN}")
    print(f"{'Supply':<11}{'Budget (pJ)':>12}{'Measured (pJ)':>15}  Counted")
    for supply, joules in supplies.items():
        budget = f"{joules * 1e12:.3f}" if joules else "-"
        print(f"{supply:<11}{budget:>12}{energy.MEASURED[supply]:>15.4g}  {energy.counted(supply)}")
    print()
    per_bit = energy.lane_per_bit(supplies) * 1e12
    print(f"Energy per bit: budget {per_bit:.3f} pJ, lane {energy.MEASURED_PER_BIT:.4f} pJ (schematic), "
          f"specification's limit {energy.LIMIT:.1f} pJ, stretch {energy.STRETCH:.1f} pJ")
    print(f"DQ termination per bit: {energy.termination_per_bit(energy.LOW) * 1e12:.3f} pJ with the trace, "
          f"{energy.termination_per_bit(energy.DRIVER + energy.ODT) * 1e12:.3f} pJ at 108 Ohm")


def plot(path):
    frequency = np.geomspace(1e8, 1e11, 1500)

    def gain_db(response):
        return 20 * np.log10(np.abs(response(frequency)) / abs(response(np.array([0.0]))[0]))

    figure, axes = plt.subplots(figsize=(7, 4.2))
    axes.semilogx(frequency / 1e9, gain_db(pipeak.ideal_pi()), color="black", label="reference network, Cg/Cd = 3")
    axes.semilogx(frequency / 1e9, gain_db(pipeak.ideal_pi(short=True)), color="black", linestyle=":",
                  label="reference, inductors shorted")
    cg_device = pipeak.device_cg(pipeak.built_ratio())
    for corner, color in (("tt", "tab:blue"), ("ss", "tab:red"), ("ff", "tab:green")):
        elements = pipeak.built_elements(pipeak.CORNERS[corner], cg_device)
        axes.semilogx(frequency / 1e9, gain_db(pipeak.network_response(elements)), color=color,
                      label=f"built load, {corner}")
        axes.semilogx(frequency / 1e9, gain_db(pipeak.network_response(pipeak.shorted(elements))), color=color,
                      linestyle="--", label=f"built, inductors shorted, {corner}")
    axes.axhline(pipeak.HALF_POWER_DB, color="grey", linewidth=0.8)
    axes.set_xlim(0.1, 100)
    axes.set_ylim(-15, 4)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain over DC (dB)")
    axes.set_title(f"pi-peaking load, budget (Cg/Cd = {pipeak.built_ratio():.2f} at tt for the built load)",
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    print(f"\nPlot written to {path}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m budget")
    parser.add_argument("--plot", help="PNG of the load's transfer function")
    args = parser.parse_args()
    reference_report()
    built_report()
    energy_report()
    if args.plot:
        plot(args.plot)


if __name__ == "__main__":
    main()
