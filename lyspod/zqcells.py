import math
import re
from pathlib import Path

from lyspod.wave import ABORT_PATTERNS
from lyspod.zqsearch import (SWEEP_POINTS, SWEEP_STEP, ZqSearchError, code_sources, run_ngspice,
                             swept_code_sources)

ROOT = Path(__file__).resolve().parent.parent
LEVELS = (ROOT / "spice" / "drv_pod.sp", ROOT / "spice" / "odt_pu.sp")
CELLS = ("drv_segment", "odt_segment", "zq_cmp", "zq_replica")
CODES = range(64)

# The specification's 15 mV pair offset, as delvtrand on the comparator's side-a input device.
# The negative sign raises that device's threshold and is the one that moves the calibrated
# impedances furthest (Design notes, ZQ).
PAIR_DVT = -15e-3

# The tables sweep bare segments, because the replica's own code inverters cost the sweep
# thirty Newton iterations a point. The replica is then solved at these codes and must
# agree with the tables to this fraction. The pull-down check carries the leakage of the
# idle pull-up copy at code 0, which reaches 0.17 % at code 20 at ss_hot.
CHECK_CODES = (20, 40, 56)
REPLICA_MATCH = 5e-3

# comparator bisection: span of inp - inn (V) and decisions per swap
CMP_SPAN = 32e-3
CMP_STEPS = 10
CMP_RESOLUTION = 2 * CMP_SPAN / 2 ** (CMP_STEPS - 2)

# impedance sweep over the pad voltage, in hundredths of VDD
SPREAD_LOW, SPREAD_HIGH = 20, 80

TABLE_BENCH = "zq_tables"
REPLICA_BENCH = "zq_replica"
CMP_BENCH = "zq_cmp"

TABLE_ROW = re.compile(r"^zq_table\s+(.*)$")
REPLICA_ROW = re.compile(r"^zq_replica\s+(.*)$")
DECISION_ROW = re.compile(r"^zqcmp_decision\s+(.*)$")
IMPEDANCE_ROW = re.compile(r"^zq_imp\s+(.*)$")


# CHECKS

def _check_files(corner):
    header, netlist = Path(corner.header), Path(corner.netlist)
    for path in (header, netlist, *LEVELS):
        if not path.is_file():
            raise ZqSearchError(f"{path} not found")
    defined = {name.lower() for name in
               re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)}
    missing = [name for name in CELLS if name not in defined]
    if missing:
        raise ZqSearchError(f"{netlist} lacks {', '.join(missing)}; the bench's cell list must hold them")
    return header.resolve(), netlist.resolve()


def _check_aborts(log, name):
    for line in log.splitlines():
        for pattern in ABORT_PATTERNS:
            if pattern.search(line):
                raise ZqSearchError(f"{name}: run did not finish: {line.strip()}")


def _numbers(line, count):
    fields = line.split()
    if len(fields) != count:
        raise ZqSearchError(f"garbled line {line.strip()!r}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ZqSearchError(f"garbled line {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise ZqSearchError(f"line {line.strip()!r} holds a value that is not finite")
    return values


def _rows(log, pattern, count):
    rows = []
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if match:
            rows.append(_numbers(match.group(1), count))
    return rows


# TABLES

def table_deck(header, netlist):
    lines = ["zq driver, termination and replica segment resistance against code",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {level}" for level in LEVELS]
    lines += [
        ".csparam vsup={vdd}",
        "vsup vdd 0 {vdd}",
        "vlow low 0 0",
        "vhigh high 0 {vdd}",
        "vcode code 0 0",
    ]

    lines += swept_code_sources()

    code = " ".join(f"zq{k}" for k in range(6))
    inverted = " ".join(f"zqn{k}" for k in range(6))
    lines += [
        "vpad_pd pad_pd 0 {vdd/2}",
        "vpad_pu pad_pu 0 {vdd/2}",
        "vpad_rpu pad_rpu 0 {vdd/2}",
        "vpad_rpd pad_rpd 0 {vdd/2}",
        f"xpd low high {code} pad_pd vdd 0 drv_pod",
        f"xpu low {inverted} pad_pu vdd 0 odt_pu",
        f"xrpu low {inverted} pad_rpu vdd 0 odt_segment",
        f"xrpd low high {code} pad_rpd vdd 0 drv_segment",
        ".control",
        f"dc vcode 0 63 {SWEEP_STEP}",
        "let r_pd = v(pad_pd) / abs(i(vpad_pd))",
        "let r_pu = (vsup - v(pad_pu)) / abs(i(vpad_pu))",
        "let r_rpu = (vsup - v(pad_rpu)) / abs(i(vpad_rpu))",
        "let r_rpd = v(pad_rpd) / abs(i(vpad_rpd))",
        "let n = 0",
        "while n < length(r_pd)",
        "  let row = v(code)[n]",
        "  let a = r_pd[n]",
        "  let b = r_pu[n]",
        "  let c = r_rpu[n]",
        "  let d = r_rpd[n]",
        "  echo zq_table $&row $&a $&b $&c $&d",
        f"  let n = n + {SWEEP_POINTS}",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_tables(log):
    """Tables rpd, rpu, rrep_pu, rrep_pd against code (Ohm) from the sweep log."""
    rows = {}
    for values in _rows(log, TABLE_ROW, 5):
        code = int(round(values[0]))
        if abs(values[0] - code) > 1e-3 or code not in CODES:
            raise ZqSearchError(f"sweep row at code {values[0]} is not a whole code from 0 to 63")
        if code in rows:
            raise ZqSearchError(f"code {code} appears twice in the sweep output")
        if not all(value > 0 for value in values[1:]):
            raise ZqSearchError(f"code {code}: a resistance is not positive ({values[1:]})")
        rows[code] = values[1:]
    missing = [code for code in CODES if code not in rows]
    if missing:
        shown = ", ".join(str(code) for code in missing[:8])
        raise ZqSearchError(f"sweep output lacks {len(missing)} of 64 codes (first: {shown})")
    return {name: [rows[code][column] for code in CODES]
            for column, name in enumerate(("rpd", "rpu", "rrep_pu", "rrep_pd"))}


def replica_deck(header, netlist):
    """Operating point of zq_replica in both phases at the check codes."""
    lines = ["zq replica check and reference",
             f".include {header}", f".include {netlist}",
             ".csparam vsup={vdd}",
             "vsup vdd 0 {vdd}",
             "vlow low 0 0",
             "vhigh high 0 {vdd}"]
    closed = " ".join(["low"] * 6)
    for code in CHECK_CODES:
        bits = " ".join("high" if (code >> k) & 1 else "low" for k in range(6))
        lines += [
            f"vup{code} up{code} 0 {{vdd/2}}",
            f"vdn{code} dn{code} 0 {{vdd/2}}",
            f"xup{code} {bits} {closed} high low up{code} idle{code} sup{code} ref_up{code} vdd 0 zq_replica",
            f"xdn{code} {closed} {bits} high high rzq{code} dn{code} sdn{code} ref_dn{code} vdd 0 zq_replica",
            f"rrzq{code} rzq{code} 0 240",
            f"vidle{code} idle{code} 0 {{vdd/4}}",
        ]
    lines += [".control", "op"]
    for code in CHECK_CODES:
        lines += [
            f"let a = (vsup - v(up{code})) / abs(i(vup{code}))",
            f"let b = v(dn{code}) / abs(i(vdn{code}))",
            f"let c = v(ref_up{code})",
            f"let d = v(ref_dn{code})",
            f"echo zq_replica {code} $&a $&b $&c $&d",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_replica(log, tables):
    """zq_vmid (V) from the replica's operating point, after checking that its segments
    match the table codes it was run at."""
    rows = {}
    for values in _rows(log, REPLICA_ROW, 5):
        rows[int(round(values[0]))] = values[1:]
    missing = [code for code in CHECK_CODES if code not in rows]
    if missing:
        raise ZqSearchError(f"replica output lacks code {missing[0]}")
    references = []
    for code in CHECK_CODES:
        pull_up, pull_down, *refs = rows[code]
        for name, value in (("rrep_pu", pull_up), ("rrep_pd", pull_down)):
            table = tables[name][code]
            if not abs(value / table - 1) < REPLICA_MATCH:
                raise ZqSearchError(f"zq_replica gives {value:.5g} Ohm at code {code}, the {name} "
                                    f"table {table:.5g} Ohm")
        references += refs
    if max(references) - min(references) > 1e-4:
        raise ZqSearchError(f"the replica reference moves between phases and codes "
                            f"({min(references):.6g} to {max(references):.6g} V)")
    return sum(references) / len(references)


def measure_tables(corner, folder):
    header, netlist = _check_files(corner)
    log = run_ngspice(table_deck(header, netlist), folder, TABLE_BENCH)
    _check_aborts(log, TABLE_BENCH)
    tables = parse_tables(log)

    log = run_ngspice(replica_deck(header, netlist), folder, REPLICA_BENCH)
    _check_aborts(log, REPLICA_BENCH)
    tables["zq_vmid"] = parse_replica(log, tables)
    if not 0.45 * corner.vdd < tables["zq_vmid"] < 0.55 * corner.vdd:
        raise ZqSearchError(f"zq_vmid {tables['zq_vmid']:.4g} V is not near VDD/2 ({corner.vdd / 2:.4g} V)")
    return tables


# COMPARATOR

def comparator_deck(header, netlist, dvt):
    """Bisection of the comparator's trip point with swap 0 and 1.

    Each decision is one 250 MHz cycle from the precharged operating point, with the
    replica's source resistance on inp and the divider's on inn. The maximum step is 2 ps
    because 5 ps stopped on the clock edge at ff_cold.
    """
    return f"""zq comparator trip point
.include {header}
.include {netlist}
.csparam vmid={{vdd/2}}
.csparam vsup={{vdd}}
vsup vdd 0 {{vdd}}

* CLOCK
* the logic's flop output, 30 ps edges through its output resistance
vck clk_src 0 pulse(0 {{vdd}} 100p 30p 30p 2n 4n)
rck clk_src clk 200

* INPUTS
* 120 Ohm is the replica against RZQ at balance, 50 kOhm and 200 fF the divider
vsw swap 0 0
vinp inp_src 0 {{vdd/2}}
rinp inp_src inp 120
vinn inn_src 0 {{vdd/2}}
rinn inn_src inn 50k
cinn inn 0 {{200f*cscale}}
xcmp inp inn swap clk q vdd 0 zq_cmp dvt={dvt:.6g}

.control
let side = 0
while side < 2
  let low = -{CMP_SPAN:.6g}
  let high = {CMP_SPAN:.6g}
  let step = 0
  while step < {CMP_STEPS}
    let vin = (low + high) / 2
    if step = 0
      let vin = low
    end
    if step = 1
      let vin = high
    end
    let vswap = side * vsup
    alter vsw dc = $&vswap
    let vp = vmid + vin
    alter vinp dc = $&vp
    tran 1p 2.1n 0 2p
    let decision = v(q)[length(v(q)) - 1] / vsup
    echo zqcmp_decision $&side $&vin $&decision
    if step > 1
      if decision > 0.5
        let high = vin
      else
        let low = vin
      end
    end
    destroy all
    let step = step + 1
  end
  let side = side + 1
end
.endc
.end
"""


def parse_trip(log, side):
    """Trip point of inp - inn (V) at swap `side`, from the decisions logged for it."""
    below, above = [], []
    count = 0
    for values in _rows(log, DECISION_ROW, 3):
        if int(values[0]) != side:
            continue
        count += 1
        vin, decision = values[1], values[2]
        if decision < 0.2:
            below.append(vin)
        elif decision > 0.8:
            above.append(vin)
        else:
            raise ZqSearchError(f"swap {side}: undecided output {decision:.3g} VDD at {vin * 1e3:.3f} mV")
    if count != CMP_STEPS:
        raise ZqSearchError(f"swap {side}: {count} decisions in the log, expected {CMP_STEPS}")
    if not below or not above:
        raise ZqSearchError(f"swap {side}: the trip point is outside +-{CMP_SPAN * 1e3:.0f} mV")
    if max(below) >= min(above):
        raise ZqSearchError(f"swap {side}: q = 0 at {max(below) * 1e3:.3f} mV above q = 1 at "
                            f"{min(above) * 1e3:.3f} mV, so the decisions are not monotonic")
    width = min(above) - max(below)
    if width > CMP_RESOLUTION * 1.01:
        raise ZqSearchError(f"swap {side}: trip bracket {width * 1e3:.3f} mV is wider than "
                            f"{CMP_RESOLUTION * 1e3:.3f} mV")
    return (max(below) + min(above)) / 2


def measure_comparator(corner, folder, dvt=PAIR_DVT):
    """Input-referred offsets (V) of zq_cmp with swap 0 and swap 1: q turns to 1 when
    inp - inn exceeds the offset."""
    header, netlist = _check_files(corner)
    log = run_ngspice(comparator_deck(header, netlist, dvt), folder, CMP_BENCH)
    _check_aborts(log, CMP_BENCH)
    return {"offset_swap0": parse_trip(log, 0), "offset_swap1": parse_trip(log, 1)}


# IMPEDANCE ON TRANSISTORS

def impedance_deck(header, netlist, zqpd, zqpu):
    codes = code_sources("vzq", "zq", zqpd) + code_sources("vzqn", "zqn", zqpu, inverted=True)
    return "\n".join([
        "zq driver and termination impedance over the pad voltage",
        f".include {header}", f".include {netlist}",
        *[f".include {level}" for level in LEVELS],
        ".csparam vsup={vdd}",
        "vsup vdd 0 {vdd}",
        "vd d 0 0",
        "voe oe 0 {vdd}",
        "ven en_n 0 0",
        *codes,
        "vx x 0 0.5",
        "bpd pad_pd 0 v = v(x) * {vdd}",
        "bpu pad_pu 0 v = v(x) * {vdd}",
        "vipd pad_pd ipd 0",
        "vipu pad_pu ipu 0",
        "xpd d oe zq0 zq1 zq2 zq3 zq4 zq5 ipd vdd 0 drv_pod",
        "xpu en_n zqn0 zqn1 zqn2 zqn3 zqn4 zqn5 ipu vdd 0 odt_pu",
        ".control",
        f"dc vx {SPREAD_LOW / 100} {SPREAD_HIGH / 100} 0.01",
        "let r_pd = v(ipd) / abs(i(vipd))",
        "let r_pu = (vsup - v(ipu)) / abs(i(vipu))",
        "let n = 0",
        "while n < length(r_pd)",
        "  let point = v(x)[n]",
        "  let a = r_pd[n]",
        "  let b = r_pu[n]",
        "  echo zq_imp $&point $&a $&b",
        "  let n = n + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def parse_impedance(log):
    """Driver and termination resistance at VDD/2 and their extremes over the sweep (Ohm)."""
    rows = {}
    for x, pull_down, pull_up in _rows(log, IMPEDANCE_ROW, 3):
        point = int(round(x * 100))
        if abs(x * 100 - point) > 1e-3:
            raise ZqSearchError(f"sweep point {x} is not on the 0.01 VDD grid")
        if point in rows:
            raise ZqSearchError(f"sweep point {x} VDD appears twice")
        if pull_down <= 0 or pull_up <= 0:
            raise ZqSearchError(f"resistance at {x} VDD is not positive ({pull_down}, {pull_up})")
        rows[point] = (pull_down, pull_up)
    missing = [point for point in range(SPREAD_LOW, SPREAD_HIGH + 1) if point not in rows]
    if missing:
        raise ZqSearchError(f"impedance sweep lacks {len(missing)} of {SPREAD_HIGH - SPREAD_LOW + 1} "
                            f"points (first at {missing[0] / 100} VDD)")
    drivers = [rows[point][0] for point in range(SPREAD_LOW, SPREAD_HIGH + 1)]
    terminations = [rows[point][1] for point in range(SPREAD_LOW, SPREAD_HIGH + 1)]
    return {
        "driver_ohm": rows[50][0],
        "driver_ohm_min": min(drivers),
        "driver_ohm_max": max(drivers),
        "odt_ohm": rows[50][1],
        "odt_ohm_min": min(terminations),
        "odt_ohm_max": max(terminations),
    }


def measure_impedance(corner, folder, zqpd, zqpu):
    for name, code in (("zqpd", zqpd), ("zqpu", zqpu)):
        if not isinstance(code, int) or code not in CODES:
            raise ZqSearchError(f"{name} = {code!r} is not a code from 0 to 63")
    header, netlist = _check_files(corner)
    log = run_ngspice(impedance_deck(header, netlist, zqpd, zqpu), folder, "zq_impedance")
    _check_aborts(log, "zq_impedance")
    return parse_impedance(log)


# PARAMETER FILE ITEMS

def parameter_items(tables, offsets):
    """Parameter-file items {key: (value, bench)} for the ZQ part of the model."""
    items = {}
    for name in ("rpd", "rpu", "rrep_pu", "rrep_pd"):
        values = tables[name]
        if len(values) != len(CODES):
            raise ZqSearchError(f"table {name} has {len(values)} codes, expected {len(CODES)}")
        items[f"n_{name}"] = (len(values), TABLE_BENCH)
        for code, value in enumerate(values):
            items[f"{name}_{code}"] = (value, TABLE_BENCH)
    items["zq_vmid"] = (tables["zq_vmid"], REPLICA_BENCH)
    items["zqcmp_offset"] = (offsets["offset_swap0"], CMP_BENCH)
    for key, (value, _) in items.items():
        if not math.isfinite(value):
            raise ZqSearchError(f"{key} is {value!r}")
    return items


def characterise(corner, folder):
    """Tables and comparator offset at the corner, as parameter-file items."""
    folder = Path(folder)
    tables = measure_tables(corner, folder)
    offsets = measure_comparator(corner, folder)
    return parameter_items(tables, offsets), tables, offsets


def write_parameters(path, corner, items, source):
    lines = [f"# lyspodslice model parameters, generated by {source}; do not edit",
             f"corner {corner.name}",
             f"vdd {corner.vdd:.6g} env",
             f"temp {corner.temp:.6g} env"]
    for key, (value, bench) in items.items():
        text = str(value) if isinstance(value, int) else f"{value:.9g}"
        lines.append(f"{key} {text} {bench}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
