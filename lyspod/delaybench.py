"""Strobe delay against code through the lane's strobe path, clock split and samplers."""

import math
import re
import subprocess
from pathlib import Path

from lyspod import chardecks, delaystats, dlycode, env, kitcells, lane, simcache, wave, zqsearch
from lyspod.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
HALF = 125e-12                  # 4 GHz strobe
EDGE = 20e-12
STEP = 2e-12                    # largest step, see the design notes (Strobe)
GATE_OPEN = 0.35e-9             # in the static preamble, once the pads and receiver have settled
STROBE_START = 0.6e-9           # mid-swing of the first DQS_t rising edge
DWELL = 0.45e-9                 # a rising and a falling edge through every stage
SETTLE = 0.1e-9                 # selects switched, plates settled
TAIL = 0.1e-9
LEAD = {"ff": 1.65e-9, "tt": 1.8e-9, "ss": 2.15e-9}   # code 0 from idle to steady edges at clk
UNIT = {"ff": 1.6e-12, "tt": 2.4e-12, "ss": 4.5e-12}  # above the mean step, sizes the gap after a code jump
STEADY_PULSE = 3                # pulses after idle that stand for the steady state
BENCH_CELLS = ["BUFx2_ASAP7_75t_L"]
CLOCKS = ("clk", "clkb")
STROBE_LEAVES = ("dqs_rx", "odt_segment", "drv_segment")
ZQ_LEVELS = (ROOT / "spice" / "drv_pod.sp", ROOT / "spice" / "odt_pu.sp")


def _tie(bit):
    return "vdd_rx" if bit else "0"


def _pwl(points):
    return " ".join(f"{t:.6e} {{vdd*{level}}}" for t, level in points)


def strobe_control(stop):
    """Control PWLs of the two strobe source legs (1 pulls the leg low), DQS_t low until STROBE_START."""
    edges = 2 * int((stop - STROBE_START) // (2 * HALF))
    if edges < 2:
        raise MeasureError(f"no whole strobe cycle between {STROBE_START:.3g} and {stop:.3g} s")
    return chardecks.strobe_events(STROBE_START, edges)


def select_sources(codes, starts):
    levels = [dlycode.selects(code) for code in codes]
    lines = []
    for port in dlycode.ports():
        points = [(0.0, levels[0][port])]
        for k in range(1, len(codes)):
            if levels[k][port] != levels[k - 1][port]:
                points += [(starts[k], levels[k - 1][port]), (starts[k] + EDGE, levels[k][port])]
        lines.append(f"Vsel_{port} sel_{port} 0 pwl({_pwl(points)})")
    return lines


def trim_ties(path=ROOT / "spice" / "rx_sampler.sp"):
    # Port names decide: trim bits from the sampler's own file, mid code (top bit set).
    ports = lane.subckt_ports(path, "rx_sampler")
    trims = sorted((port for port in ports if port.startswith("trim")), key=lambda name: int(name[4:]))
    if not trims:
        raise MeasureError("rx_sampler has no trim ports")
    return {port: _tie(index == len(trims) - 1) for index, port in enumerate(trims)}


def cell_netlist(netlist, folder):
    """A netlist file with the sign-off cells and the strobe path's leaf cells that they lack.

    A leaf missing from the sign-off netlist is taken from its schematic in spice/.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"sign-off netlist {netlist} not found")
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)}
    lines = [f".include {netlist.resolve()}"]
    for name in STROBE_LEAVES:
        if name not in defined:
            lines.append(f".include {ROOT / 'spice' / f'{name}.sp'}")
    path = Path(folder) / "delay_cells.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def termination_code(corner, cells, folder):
    """The termination code nearest 240 Ohm a segment, as the characterisation finds it."""
    try:
        return zqsearch.search(corner.header, cells, [str(path) for path in ZQ_LEVELS], Path(folder) / "zq")["zqpu"]
    except zqsearch.ZqSearchError as error:
        raise MeasureError(f"termination code: {error}") from None


def line_nodes():
    nodes = [f"xline.n{k}" for k in range(dlycode.CELLS + 3)]
    return ["t7"] + nodes[:-1] + ["dly_out"]


def deck(corner, bench_cells, codes, starts, stop, data, zqpu, cells=None):
    spice = ROOT / "spice"
    lines = ["delay line through the strobe path, code against time",
             f".include {corner.header}", f".include {cells or corner.netlist}", f".include {bench_cells}",
             f".include {spice / 'dly_line.sp'}", f".include {spice / 'spine.sp'}",
             f".include {spice / 'odt_pu.sp'}", f".include {ROOT / 'channel' / 'interposer.sp'}",
             f".include {ROOT / 'benches' / 'pod_source.sp'}"]

    # SUPPLIES
    lines += [f"V{name} {name} 0 {{vdd}}" for name in ("vdd_stb", "vdd_rx", "vdd_dum", "vdd_bench")]

    # STROBE FROM THE DRAM
    lines += lane.strobe_front(*(chardecks.pwl(points) for points in strobe_control(stop)), zqpu)

    # GATE
    gate = [(0.0, 0), (GATE_OPEN, 0), (GATE_OPEN + EDGE, 1)]
    lines.append(f"Vgate gate_ctl 0 pwl({_pwl(gate)})")
    lines.append("Xgate_buf 0 vdd_bench gate_ctl gate bench_BUFx2_ASAP7_75t_L")
    lines.append("Cwire_gate gate 0 {0.15f*wirescale}")
    lines.append(lane.instance("gate", spice / "dqs_gate.sp", "dqs_gate",
                               {"ck": "dqs_ck", "gate": "gate", "ckg": "dqs_ckg", "vdd": "vdd_stb", "vss": "0"}))

    # SPINE AND THE OTHER LINES
    lines.append(lane.instance("spine", spice / "spine.sp", "spine",
                               {"a": "dqs_ckg", **{f"t{k}": f"t{k}" for k in range(8)},
                                "vdd": "vdd_stb", "vss": "0"}))
    # Each of the other lines is its input stage and first cell, loads off, as in the line.
    for k in range(7):
        lines.append(lane.instance(f"dummy{k}_0", spice / "dly_cellp.sp", "dly_cellp",
                                   {"a": f"t{k}", "y": f"dummy_mid{k}", "fine_n": "vdd_dum",
                                    "coarse_n": "vdd_dum", "vdd": "vdd_dum", "vss": "0"}))
        lines.append(lane.instance(f"dummy{k}_1", spice / "dly_cell.sp", "dly_cell",
                                   {"a": f"dummy_mid{k}", "y": f"dummy_out{k}", "fine": "0", "coarse": "0",
                                    "vdd": "vdd_dum", "vss": "0"}))

    # LINE UNDER TEST
    lines += select_sources(codes, starts)
    lines.append(lane.instance("line", spice / "dly_line.sp", "dly_line",
                               {"a": "t7", "y": "dly_out", **{port: f"sel_{port}" for port in dlycode.ports()},
                                "vdd": "vdd_rx", "vss": "0"}))
    lines.append(lane.instance("split", spice / "clk_split.sp", "clk_split",
                               {"a": "dly_out", "clk": "clk", "clkb": "clkb", "vdd": "vdd_rx", "vss": "0"}))

    # SAMPLERS AND CAPTURE FLOPS
    # The pair is held slightly apart, so each sampler resolves every cycle.
    lines.append("Vinp inp 0 {0.5*vdd+0.01}")
    lines.append("Vinn inn 0 {0.5*vdd-0.01}")
    ties = trim_ties()
    for name, clock, capture in (("even", "clk", "clkb"), ("odd", "clkb", "clk")):
        lines.append(lane.instance(f"samp_{name}", spice / "rx_sampler.sp", "rx_sampler",
                                   {"inp": "inp", "inn": "inn", "clk": clock, **ties,
                                    "q": f"q_{name}", "qb": f"qb_{name}", "vdd": "vdd_rx", "vss": "0"}))
        lines.append(f"Xff_{name} 0 vdd_rx {capture} q_{name} qn_{name} DFFHQNx1_ASAP7_75t_L")

    # ANALYSIS
    saved = ["dqs_ck", "dqs_ckg"] + line_nodes() + list(CLOCKS)
    lines += idle_state(corner.vdd)
    # the stop is rounded up to whole steps, so ngspice is never left a last step too small to take
    whole = math.ceil(stop / STEP - 1e-6) * STEP
    lines += [".options klu", f".tran {STEP:.3e} {whole:.6e} uic", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {data} " + " ".join(f"v({node})" for node in saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def plan(corner):
    lead = LEAD.get(corner.process)
    if lead is None:
        raise MeasureError(f"no lead-in time for process {corner.process!r}")
    stretch = 1 + 0.25 * (corner.wirescale - 1)
    codes = sorted(delaystats.context_codes())
    # Codes only rise, so a jump leaves one gap between edges downstream of the
    # new loads. Falling codes would crowd edges together and can swallow a pulse.
    starts, t = [0.0], STROBE_START + lead * stretch
    for before, code in zip(codes, codes[1:]):
        starts.append(t)
        t += DWELL + (code - before) * UNIT[corner.process] * stretch
    return codes, starts, t + TAIL


def simulate(corner, folder, name="delay"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env.write_spiceinit(folder)
    bench_cells = folder / "delay_bench_cells.sp"
    bench_cells.write_text(kitcells.bench_cells(BENCH_CELLS))
    cells = cell_netlist(corner.netlist, folder)
    zqpu = termination_code(corner, cells, folder)
    codes, starts, stop = plan(corner)
    data = f"{name}.txt"
    text, saved = deck(corner, bench_cells, codes, starts, stop, data, zqpu, cells)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    (folder / data).unlink(missing_ok=True)

    def execute():
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=1800)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited with {result.returncode} on {path.name}; see {log}")
        wave.check_log(log, stop, folder / data)

    # the characterisation runs this deck too; a run of it earlier in this sign-off run is copied
    simcache.run_deck(folder, path.name, execute)
    return codes, starts, wave.read_wrdata(folder / data, [f"v({node})" for node in saved]), zqpu


def idle_state(vdd):
    """Initial conditions of the strobe path after a long idle with the gate closed.

    The operating point fails at ss_cold under every solver option (singular
    matrix in the kit flip-flops), so the run starts from these levels with
    uic. Leakage takes every off plate to the rail of its switch, which is the
    idle level of its own output. The samplers and flip-flops settle before
    the gate opens.
    """
    level = {0: "0", 1: f"{vdd:.6g}"}
    levels = {}
    for k in range(8):
        for net, high in ((f"h{k}0", 1), (f"h{k}1", 1), (f"m{k}", 1), (f"s{k}0", 0), (f"s{k}1", 0)):
            levels[f"xspine.{net}"] = high
        levels[f"t{k}"] = 0

    def cell(prefix, output, high):
        levels[output] = high
        levels[f"{prefix}.xf"] = high
        levels[f"{prefix}.xc"] = high

    cells = dlycode.CELLS
    cell("xline.xin", "xline.n0", 1)
    for k in range(cells):
        cell(f"xline.x{k}", f"xline.n{k + 1}", int(dlycode.active_low(k)))
    cell("xline.xout", f"xline.n{cells + 1}", 0)
    cell("xline.xdrv", "dly_out", 1)
    for k in range(7):
        cell(f"xdummy{k}_0", f"dummy_mid{k}", 1)
        cell(f"xdummy{k}_1", f"dummy_out{k}", 0)
    levels.update({"dqs_ckg": 0, "clk": 1, "clkb": 0})
    return [f".ic v({net})={level[high]}" for net, high in levels.items()]


_MEASURED = {}


def measure(corner, folder):
    """Delays, duty and first-pulse figures of one run, all in seconds.

    The run is kept for the process, so delay_table and first_pulse_loss on
    the same corner and folder share it.
    """
    key = (corner, str(Path(folder).resolve()))
    if key not in _MEASURED:
        _MEASURED[key] = _measure(corner, folder)
    return _MEASURED[key]


def _measure(corner, folder):
    codes, starts, waves, zqpu = simulate(corner, folder)
    level = corner.vdd / 2
    time = waves["time"]
    edges = {node: delaystats.crossings(time, waves[f"v({node})"], level)
             for node in ["dqs_ck", "dqs_ckg"] + line_nodes() + list(CLOCKS)}
    windows = [(code, start + SETTLE, stop) for code, start, stop in
               zip(codes[1:], starts[1:], starts[2:] + [time[-1] - TAIL])]
    lead_end = starts[1] if len(starts) > 1 else time[-1]
    direct = delaystats.direct_code_zero(edges, STROBE_START, lead_end, STEADY_PULSE, line_nodes())
    steady = (0, max(STROBE_START, lead_end - 3 * 2 * HALF), lead_end)
    cells = delaystats.cell_delays(edges, line_nodes(), [steady] + windows)
    figures = delaystats.compose(cells, direct)
    figures["code0_from_spine"] = direct["delay"]
    figures["termination_code"] = zqpu
    for node, name in (("dqs_ck", "receiver_high"), (line_nodes()[0], "tap_high")):
        figures[name] = delaystats.steady_high(edges[node], STROBE_START, lead_end, STEADY_PULSE)
    return figures


def delay_table(corner, folder):
    """Sampler clock delay against code.

    Returns rise and fall (arrays of 256, s): the clk rising and falling edge
    delay relative to code 0, and rise0 and fall0: the code-0 delays from the
    spine input (s).
    """
    figures = measure(corner, folder)
    return {"rise": figures["rise"] - figures["rise"][0], "fall": figures["fall"] - figures["fall"][0],
            "rise0": float(figures["rise"][0]), "fall0": float(figures["fall"][0])}


def first_pulse_loss(corner, folder):
    """How much shorter the first sampler clock high time is after a long idle (s)."""
    return measure(corner, folder)["first_pulse_loss"]
