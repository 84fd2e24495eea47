import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lyspod import zqsearch  # noqa: E402

LEVELS = [ROOT / "spice" / "drv_pod.sp", ROOT / "spice" / "odt_pu.sp"]
SHOWN_CODES = (1, 2, 8, 16, 24, 32, 36, 40, 44, 48, 56, 62, 63)
PAD_CAP = "150f"
EDGE = 20e-12
UI = 125e-12
STOP = 1.4e-9

# input edges: d falls at 100 ps, rises at 600 ps, then one low bit at 1000 ps
IN_EDGES = (100e-12, 600e-12, 1000e-12, 1000e-12 + UI)


def code_lines(prefix, node, code, inverted=False):
    return "\n".join(zqsearch.code_sources(prefix, node, code, inverted))


def dc_deck(header, netlist, zqpd, zqpu):
    return f"""driver linearity, static low level and leakage
.include {header}
.include {netlist}
.include {LEVELS[0]}
.include {LEVELS[1]}
.csparam vsup={{vdd}}
vsup vdd 0 {{vdd}}
vd d 0 0
voe oe 0 {{vdd}}
voff oe_off 0 0
ven en_n 0 0
{code_lines("vzq", "zq", zqpd)}
{code_lines("vzqn", "zqn", zqpu, inverted=True)}

* LINEARITY
vp03 p03 0 {{0.3*vdd}}
vp05 p05 0 {{0.5*vdd}}
vp08 p08 0 {{0.8*vdd}}
xs03 d oe zq0 zq1 zq2 zq3 zq4 zq5 p03 vdd 0 drv_segment
xs05 d oe zq0 zq1 zq2 zq3 zq4 zq5 p05 vdd 0 drv_segment
xs08 d oe zq0 zq1 zq2 zq3 zq4 zq5 p08 vdd 0 drv_segment

* STATIC LOW LEVEL
xdrv d oe zq0 zq1 zq2 zq3 zq4 zq5 low vdd 0 drv_pod
xodt en_n zqn0 zqn1 zqn2 zqn3 zqn4 zqn5 low vdd 0 odt_pu

* RELEASED DRIVER
vpoff poff 0 {{vdd}}
xoff d oe_off zq0 zq1 zq2 zq3 zq4 zq5 poff vdd 0 drv_pod

.control
op
let r03 = v(p03) / abs(i(vp03))
let r05 = v(p05) / abs(i(vp05))
let r08 = v(p08) / abs(i(vp08))
let lin_low = r03 / r05
let lin_high = r08 / r05
let pad_low = v(low)
let off_ua = abs(i(vpoff)) * 1e6
echo r05 = $&r05
echo lin_low = $&lin_low
echo lin_high = $&lin_high
echo pad_low = $&pad_low
echo off_ua = $&off_ua
.endc
.end
"""


def pwl_input():
    points = [(0.0, 0.0)]
    level = 0
    for time in IN_EDGES:
        points.append((time, level))
        level = 1 - level
        points.append((time + EDGE, level))
    return " ".join(f"{time:.4g} {'{vdd}' if value else 0}" for time, value in points)


def tran_deck(header, netlist, zqpd, zqpu, vdd, low):
    swing = vdd - low
    upper = vdd - 0.2 * swing
    middle = vdd - 0.5 * swing
    lower = vdd - 0.8 * swing
    pulse_from = IN_EDGES[2]
    pulse_to = IN_EDGES[3] + 100e-12
    return f"""driver pull-down edge into the termination
.include {header}
.include {netlist}
.include {LEVELS[0]}
.include {LEVELS[1]}
vsup vdd 0 {{vdd}}
vodt vddt 0 {{vdd}}
vin in 0 pwl({pwl_input()})
xinv 0 vdd in dx INVx1_ASAP7_75t_L
vcin dx d 0
voe oe 0 {{vdd}}
ven en_n 0 0
{code_lines("vzq", "zq", zqpd)}
{code_lines("vzqn", "zqn", zqpu, inverted=True)}
xdrv d oe zq0 zq1 zq2 zq3 zq4 zq5 pad vdd 0 drv_pod
xodt en_n zqn0 zqn1 zqn2 zqn3 zqn4 zqn5 pad vddt 0 odt_pu
cpad pad 0 {{{PAD_CAP}*cscale}}

.tran 1p {STOP:.4g}
.meas tran gate_rise trig v(xdrv.xseg.g) val={{0.1*vdd}} rise=1 targ v(xdrv.xseg.g) val={{0.9*vdd}} rise=1
.meas tran gate_fall trig v(xdrv.xseg.g) val={{0.9*vdd}} fall=1 targ v(xdrv.xseg.g) val={{0.1*vdd}} fall=1
.meas tran pad_fall trig v(pad) val={upper:.6g} fall=1 targ v(pad) val={lower:.6g} fall=1
.meas tran pad_rise trig v(pad) val={lower:.6g} rise=1 targ v(pad) val={upper:.6g} rise=1
.meas tran delay_fall trig v(in) val={{0.5*vdd}} rise=1 targ v(pad) val={middle:.6g} fall=1
.meas tran delay_rise trig v(in) val={{0.5*vdd}} fall=1 targ v(pad) val={middle:.6g} rise=1
.meas tran pulse_min min v(pad) from={pulse_from:.4g} to={pulse_to:.4g}
.meas tran q_dfall integ i(vcin) from={IN_EDGES[0]:.4g} to={IN_EDGES[1]:.4g}
.meas tran q_drise integ i(vcin) from={IN_EDGES[1]:.4g} to={IN_EDGES[2]:.4g}
.meas tran pad_end find v(pad) at={STOP:.4g}
.end
"""


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    zq = zqsearch.search(header, netlist, LEVELS, workdir)
    zqpd, zqpu = zq["zqpd"], zq["zqpu"]
    table = zq["drv_segment_table"]
    with open(workdir / "drv_segment_table.csv", "w") as handle:
        handle.write("code,ohm\n")
        handle.writelines(f"{code},{table[code]:.6g}\n" for code in sorted(table))

    dc = zqsearch.read_measures(
        zqsearch.run_ngspice(dc_deck(header, netlist, zqpd, zqpu), workdir, "tb_drv_dc"),
        ["r05", "lin_low", "lin_high", "pad_low", "off_ua"])
    low = dc["pad_low"]
    tran = zqsearch.read_measures(
        zqsearch.run_ngspice(tran_deck(header, netlist, zqpd, zqpu, vdd, low), workdir, "tb_drv_tran"),
        ["gate_rise", "gate_fall", "pad_fall", "pad_rise", "delay_fall", "delay_rise",
         "pulse_min", "q_dfall", "q_drise", "pad_end"])

    steps = [table[code] - table[code + 1] for code in range(1, 63)]
    near = [100 * (table[code] / table[code + 1] - 1) for code in (zqpd - 1, zqpd) if 1 <= code < 63]
    figures = {
        "zqpd": zqpd,
        "drv_segment_ohm": zq["drv_segment_ohm"],
        "driver_ohm": zq["driver_ohm"],
        **{f"drv_ohm_code{code}": table[code] for code in SHOWN_CODES},
        "drv_step_pct": max(near),
        "drv_min_step_ohm": min(steps),
        "drv_lin_low": dc["lin_low"],
        "drv_lin_high": dc["lin_high"],
        "pad_low_mv": 1e3 * low,
        "pad_low_ratio": low / (vdd * 48 / 108),
        "drv_off_leak_ua": dc["off_ua"],
        "gate_rise_ps": 1e12 * tran["gate_rise"],
        "gate_fall_ps": 1e12 * tran["gate_fall"],
        "pad_fall_ps": 1e12 * tran["pad_fall"],
        "pad_rise_ps": 1e12 * tran["pad_rise"],
        "delay_fall_ps": 1e12 * tran["delay_fall"],
        "delay_rise_ps": 1e12 * tran["delay_rise"],
        "pulse_swing_pct": 100 * (vdd - tran["pulse_min"]) / (vdd - low),
        "d_cin_fall_ff": 1e15 * abs(tran["q_dfall"]) / vdd,
        "d_cin_rise_ff": 1e15 * abs(tran["q_drise"]) / vdd,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (zqsearch.ZqSearchError, KeyError) as error:
        print(f"tb_drv failed: {error}", file=sys.stderr)
        sys.exit(1)
