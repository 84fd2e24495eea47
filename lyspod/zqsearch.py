import math
import re
import subprocess
from pathlib import Path

from lyspod import simcache
from lyspod.env import write_spiceinit

CODES = range(64)
SEGMENT_OHM = 240.0
SWEEP_STEP = 0.125  # code
SWEEP_POINTS = 8     # points a code
ROW = re.compile(r"^zq_row\s+(.*)$")


class ZqSearchError(RuntimeError):
    pass


# PURE CHOICE

def nearest_code(codes, ohms, target):
    """Code whose resistance is nearest target in ohms; the lower code wins a tie."""
    codes = list(codes)
    ohms = list(ohms)
    if len(codes) != len(ohms):
        raise ZqSearchError(f"{len(codes)} codes against {len(ohms)} resistances")
    if len(codes) < 2:
        raise ZqSearchError(f"a table of {len(codes)} codes is too short to bracket {target} Ohm")
    if len(set(codes)) != len(codes):
        raise ZqSearchError("a code appears twice in the table")
    for code, value in zip(codes, ohms):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ZqSearchError(f"code {code}: resistance {value!r} is not a positive number")

    table = sorted(zip(codes, ohms))
    for (code_a, ohm_a), (code_b, ohm_b) in zip(table, table[1:]):
        if ohm_b >= ohm_a:
            raise ZqSearchError(f"resistance does not fall from code {code_a} ({ohm_a:.4g} Ohm) "
                                f"to code {code_b} ({ohm_b:.4g} Ohm)")

    highest, lowest = table[0][1], table[-1][1]
    if not lowest <= target <= highest:
        raise ZqSearchError(f"{target} Ohm is outside the table ({lowest:.4g} to {highest:.4g} Ohm), "
                            f"so the code would sit at an end")

    best = min(table, key=lambda row: (abs(row[1] - target), row[0]))
    return best[0]


# OUTPUT PARSING

def parse_rows(log):
    """Rows 'zq_row code pd_seg pd_pod pu_seg pu_pod' of the sweep, checked for all 64 codes."""
    rows = {}
    for line in log.splitlines():
        match = ROW.match(line.strip())
        if not match:
            continue
        fields = match.group(1).split()
        if len(fields) != 5:
            raise ZqSearchError(f"garbled sweep line {line.strip()!r}")
        try:
            code = int(round(float(fields[0])))
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ZqSearchError(f"garbled sweep line {line.strip()!r}") from None
        if code in rows:
            raise ZqSearchError(f"code {code} appears twice in the sweep output")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ZqSearchError(f"code {code}: resistance not a positive number in {line.strip()!r}")
        rows[code] = values
    missing = [code for code in CODES if code not in rows]
    if missing:
        shown = ", ".join(str(code) for code in missing[:8])
        raise ZqSearchError(f"sweep output lacks {len(missing)} of 64 codes (first: {shown})")
    return rows


# NGSPICE

def run_ngspice(deck, workdir, name, timeout=600):
    """Write and run one batch deck in workdir; return its log, or raise when the run failed."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)

    def execute():
        try:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ZqSearchError(f"ngspice ran past {timeout} s on {deck_path}") from None
        log = result.stdout + result.stderr
        log_path.write_text(log)
        tail = "\n".join(log.strip().splitlines()[-12:])
        if result.returncode != 0:
            raise ZqSearchError(f"ngspice exit {result.returncode} on {deck_path}:\n{tail}")
        for line in log.splitlines():
            lower = line.strip().lower()
            if lower.startswith(("error", "fatal")) or "simulation interrupted" in lower \
                    or "no such vector" in lower:
                raise ZqSearchError(f"ngspice reported a failure on {deck_path}: {line.strip()}\n{tail}")

    # a deck that this sign-off run has already run elsewhere is copied (simcache)
    simcache.run_deck(workdir, deck_path.name, execute)
    return log_path.read_text()


def code_sources(prefix, node, code, inverted=False):
    """Six bit sources holding code, or its complement for the active-low pull-up."""
    lines = []
    for k in range(6):
        high = bool((code >> k) & 1) != inverted
        lines.append(f"{prefix}{k} {node}{k} 0 {'{vdd}' if high else '0'}")
    return lines


def code_bit(code, k):
    return f"(floor(({code}) / {1 << k}) - 2 * floor(({code}) / {2 << k}))"


def swept_code_sources():
    """Bit sources zq0..zq5 and complements zqn0..zqn5 that follow v(code) in a DC sweep.

    The sweep runs in eighth codes, and each bit ramps over six of the eight points, so every
    point starts near the last one. Whole-code jumps fail Newton and fall back to gmin stepping
    at every code, and a ramp over two points of a quarter-code sweep took 40 s at ss_cold
    against 3.4 s.
    """
    base = "floor(v(code) + 1e-6)"
    ramp = f"min(1, max(0, (v(code) - {base} - 0.125) * 4 / 3))"
    lines = []
    for k in range(6):
        now, following = code_bit(base, k), code_bit(f"{base} + 1", k)
        bit = f"({now} + ({following} - {now}) * {ramp})"
        lines.append(f"bzq{k} zq{k} 0 v = {{vdd}} * {bit}")
        lines.append(f"bzqn{k} zqn{k} 0 v = {{vdd}} * (1 - {bit})")
    return lines


def sweep_deck(header, netlist, levels):
    lines = ["zq code sweep of one segment and of the whole driver and termination",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {level}" for level in levels]
    lines += [
        ".csparam vsup={vdd}",
        "vsup vdd 0 {vdd}",
        "vd d 0 0",
        "voe oe 0 {vdd}",
        "ven en_n 0 0",
        "vcode code 0 0",
    ]

    lines += swept_code_sources()

    lines += [
        "vpad_ds pad_ds 0 {vdd/2}",
        "vpad_dp pad_dp 0 {vdd/2}",
        "vpad_os pad_os 0 {vdd/2}",
        "vpad_op pad_op 0 {vdd/2}",
        "xds d oe zq0 zq1 zq2 zq3 zq4 zq5 pad_ds vdd 0 drv_segment",
        "xdp d oe zq0 zq1 zq2 zq3 zq4 zq5 pad_dp vdd 0 drv_pod",
        "xos en_n zqn0 zqn1 zqn2 zqn3 zqn4 zqn5 pad_os vdd 0 odt_segment",
        "xop en_n zqn0 zqn1 zqn2 zqn3 zqn4 zqn5 pad_op vdd 0 odt_pu",
        ".control",
        f"dc vcode 0 63 {SWEEP_STEP}",
        "let r_ds = v(pad_ds) / abs(i(vpad_ds))",
        "let r_dp = v(pad_dp) / abs(i(vpad_dp))",
        "let r_os = (vsup - v(pad_os)) / abs(i(vpad_os))",
        "let r_op = (vsup - v(pad_op)) / abs(i(vpad_op))",
        "let n = 0",
        "while n < length(r_ds)",
        "  let row = v(code)[n]",
        "  let a = r_ds[n]",
        "  let b = r_dp[n]",
        "  let c = r_os[n]",
        "  let e = r_op[n]",
        "  echo zq_row $&row $&a $&b $&c $&e",
        f"  let n = n + {SWEEP_POINTS}",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SEARCH

def search(header, netlist, levels, workdir):
    """Codes nearest 240 Ohm for one drv_segment and one odt_segment at pad = VDD/2, with the
    resistance of the segment and of drv_pod and odt_pu at those codes."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise ZqSearchError(f"sign-off file {path} not found")

    # only the files that define the two levels, since the lane's other levels need cells
    # that this deck does not load
    wanted = {}
    for level in levels:
        level = Path(level).resolve()
        if not level.is_file():
            raise ZqSearchError(f"level file {level} not found")
        names = re.findall(r"^\s*\.subckt\s+(\S+)", level.read_text(), re.M | re.I)
        for name in ("drv_pod", "odt_pu"):
            if name in (found.lower() for found in names):
                wanted.setdefault(name, level)
    for name in ("drv_pod", "odt_pu"):
        if name not in wanted:
            raise ZqSearchError(f"no level file defines {name}")
    levels = sorted(set(wanted.values()))

    log = run_ngspice(sweep_deck(header, netlist, levels), workdir, "zqsearch")
    rows = parse_rows(log)

    codes = list(CODES)[1:]  # code 0 leaves the segment open
    zqpd = nearest_code(codes, [rows[code][0] for code in codes], SEGMENT_OHM)
    zqpu = nearest_code(codes, [rows[code][2] for code in codes], SEGMENT_OHM)
    return {
        "zqpd": zqpd,
        "zqpu": zqpu,
        "drv_segment_ohm": rows[zqpd][0],
        "driver_ohm": rows[zqpd][1],
        "odt_segment_ohm": rows[zqpu][2],
        "odt_ohm": rows[zqpu][3],
        "drv_segment_table": {code: rows[code][0] for code in CODES},
        "odt_segment_table": {code: rows[code][2] for code in CODES},
    }


# BENCH FIGURES

MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def read_measures(log, names):
    """Values printed as 'name = number' in an ngspice log; a missing or failed one raises."""
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ZqSearchError(f"measure {name} missing from the ngspice output")
        try:
            value = float(found[name])
        except ValueError:
            raise ZqSearchError(f"measure {name} reads {found[name]!r}, not a number") from None
        if not math.isfinite(value):
            raise ZqSearchError(f"measure {name} reads {found[name]!r}")
        values[name] = value
    return values
