import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lyspod import zqsearch  # noqa: E402

LEVELS = [ROOT / "spice" / "drv_pod.sp", ROOT / "spice" / "odt_pu.sp"]
SHOWN_CODES = (1, 2, 8, 16, 24, 32, 36, 40, 44, 48, 56, 62, 63)


def dc_deck(header, netlist, zqpu):
    codes = "\n".join(zqsearch.code_sources("vzqn", "zqn", zqpu, inverted=True))
    return f"""termination linearity and leakage
.include {header}
.include {netlist}
.include {LEVELS[1]}
vsup vdd 0 {{vdd}}
ven en_n 0 0
voff en_off 0 {{vdd}}
{codes}

* LINEARITY
vp03 p03 0 {{0.3*vdd}}
vp05 p05 0 {{0.5*vdd}}
vp08 p08 0 {{0.8*vdd}}
xs03 en_n zqn0 zqn1 zqn2 zqn3 zqn4 zqn5 p03 vdd 0 odt_segment
xs05 en_n zqn0 zqn1 zqn2 zqn3 zqn4 zqn5 p05 vdd 0 odt_segment
xs08 en_n zqn0 zqn1 zqn2 zqn3 zqn4 zqn5 p08 vdd 0 odt_segment

* DISABLED TERMINATION
vpoff poff 0 0
xoff en_off zqn0 zqn1 zqn2 zqn3 zqn4 zqn5 poff vdd 0 odt_pu

.control
op
let r03 = (v(vdd) - v(p03)) / abs(i(vp03))
let r05 = (v(vdd) - v(p05)) / abs(i(vp05))
let r08 = (v(vdd) - v(p08)) / abs(i(vp08))
let lin_low = r03 / r05
let lin_high = r08 / r05
let off_ua = abs(i(vpoff)) * 1e6
echo r05 = $&r05
echo lin_low = $&lin_low
echo lin_high = $&lin_high
echo off_ua = $&off_ua
.endc
.end
"""


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))

    zq = zqsearch.search(header, netlist, LEVELS, workdir)
    zqpu = zq["zqpu"]
    table = zq["odt_segment_table"]
    with open(workdir / "odt_segment_table.csv", "w") as handle:
        handle.write("code,ohm\n")
        handle.writelines(f"{code},{table[code]:.6g}\n" for code in sorted(table))

    dc = zqsearch.read_measures(
        zqsearch.run_ngspice(dc_deck(header, netlist, zqpu), workdir, "tb_odt_dc"),
        ["r05", "lin_low", "lin_high", "off_ua"])

    steps = [table[code] - table[code + 1] for code in range(1, 63)]
    near = [100 * (table[code] / table[code + 1] - 1) for code in (zqpu - 1, zqpu) if 1 <= code < 63]
    figures = {
        "zqpu": zqpu,
        "odt_segment_ohm": zq["odt_segment_ohm"],
        "odt_ohm": zq["odt_ohm"],
        **{f"odt_ohm_code{code}": table[code] for code in SHOWN_CODES},
        "odt_step_pct": max(near),
        "odt_min_step_ohm": min(steps),
        "odt_lin_low": dc["lin_low"],
        "odt_lin_high": dc["lin_high"],
        "odt_off_leak_ua": dc["off_ua"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (zqsearch.ZqSearchError, KeyError) as error:
        print(f"tb_odt failed: {error}", file=sys.stderr)
        sys.exit(1)
