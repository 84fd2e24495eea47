import math
import re
from pathlib import Path

from lyspod import lane, txstim
from lyspod.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
FIRST_EDGE = 0.1e-9              # first ck1 edge at its source
EDGE = 20e-12
IREF = f"{lane.Timing().iref:.6g}"      # the slice reference current, as in the lane

# TRANSIENT STEPS
# Each family of decks runs at the largest step that keeps its items as accurate as the
# model needs (design notes, Characterisation).
TX_STEP = 2e-12
SAMPLER_STEP = 1e-12
STROBE_STEP = 1.5e-12
WAKE_STEP = 2e-12

LEVEL_FILES = {
    "ser_mux8": ROOT / "spice" / "ser_mux8.sp",
    "drv_pod": ROOT / "spice" / "drv_pod.sp",
    "odt_pu": ROOT / "spice" / "odt_pu.sp",
    "rx_front": ROOT / "spice" / "rx_front.sp",
    "spine": ROOT / "spice" / "spine.sp",
    "dly_line": ROOT / "spice" / "dly_line.sp",
    "vref_decode": ROOT / "benches" / "vref_decode.sp",
    "interposer3": ROOT / "channel" / "interposer.sp",
    "interposer1": ROOT / "channel" / "interposer.sp",
    "pod_source": ROOT / "benches" / "pod_source.sp",
    "pod_term": ROOT / "benches" / "pod_term.sp",
}


def launch(index):
    """Nominal launch L of serial bit index."""
    return FIRST_EDGE + index * UI


def head(title, header, netlist, levels=(), bench_cells=None):
    lines = [title, f".include {header}", f".include {netlist}"]
    if bench_cells is not None:
        lines.append(f".include {bench_cells}")
    lines += [f".include {path}" for path in sorted({str(LEVEL_FILES[name]) for name in levels})]
    return lines


def tie(bit, supply):
    return supply if bit else "0"


def code_bits(code, width):
    return lane.bits_of(code, width)


class Blocks:
    """Instance lines of the slice's blocks, connected by port name."""

    def __init__(self, netlist):
        self.netlist = Path(netlist)

    def path(self, name):
        return LEVEL_FILES.get(name, self.netlist)

    def ports(self, name):
        try:
            return lane.subckt_ports(self.path(name), name)
        except lane.LaneError as error:
            raise MeasureError(str(error)) from None

    def x(self, label, name, nets):
        try:
            return lane.instance(label, self.path(name), name, nets)
        except lane.LaneError as error:
            raise MeasureError(str(error)) from None

    def trim_width(self):
        width = len([port for port in self.ports("rx_sampler") if re.fullmatch(r"trim\d+", port)])
        if width == 0:
            raise MeasureError("rx_sampler has no trim ports")
        return width

    def trim_zero(self):
        return 1 << (self.trim_width() - 1)

    def driver(self, label, d, pad, zqpd, supply):
        bits = code_bits(zqpd, 6)
        return self.x(label, "drv_pod", {"d": d, "oe": supply, **{f"zq{k}": tie(bits[k], supply) for k in range(6)},
                                         "pad": pad, "vdd": supply, "vss": "0"})

    def termination(self, label, pad, zqpu, supply, enable_n="0"):
        bits = code_bits(zqpu, 6)
        return self.x(label, "odt_pu", {"en_n": enable_n, **{f"zq_n{k}": tie(1 - bits[k], supply) for k in range(6)},
                                        "pad": pad, "vdd": supply, "vss": "0"})

    def front(self, label, pad, vref, supply, outp, outn, enable=None, iref=None):
        lines = []
        if iref is None:
            iref = f"{label}_iref"
            lines.append(f"I{label}_iref {supply} {iref} {IREF}")
        lines.append(self.x(label, "rx_front", {"pad": pad, "vref": vref, "cal": "0", "en": enable or supply,
                                                "iref": iref, "outp": outp, "outn": outn,
                                                "vdd": supply, "vss": "0"}))
        return lines

    def sampler(self, label, inp, inn, clk, code, supply, q=None, qb=None, cell="rx_sampler"):
        width = self.trim_width()
        bits = code_bits(code, width)
        return self.x(label, cell, {"inp": inp, "inn": inn, "clk": clk,
                                            **{f"trim{k}": tie(bits[k], supply) for k in range(width)},
                                            "q": q or f"{label}_q", "qb": qb or f"{label}_qb",
                                            "vdd": supply, "vss": "0"})

    def sampler_loads(self, label, outp, outn, supply):
        # two samplers in precharge, as the preamplifier sees them half of the time
        zero = self.trim_zero()
        return [self.sampler(f"{label}{k}", outp, outn, "0", zero, supply) for k in range(2)]

    def delay_cell_stub(self, label, source, supply):
        # first two cells of a line, every select off
        lines = []
        for stage, (a, y) in enumerate(((source, f"{label}_mid"), (f"{label}_mid", f"{label}_out"))):
            nets = {port: "0" for port in self.ports("dly_cell")}
            nets.update({"a": a, "y": y, "vdd": supply, "vss": "0"})
            lines.append(self.x(f"{label}_{stage}", "dly_cell", nets))
        return lines


def pwl(points):
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def serial_cycles(serial):
    if len(serial) % 8:
        raise MeasureError("serial bits must fill whole 8 bit cycles")
    return [list(serial[index:index + 8]) for index in range(0, len(serial), 8)]


def serialiser(prefix, serial, supply_bench, supply, blocks):
    """Bench clocks and data for one ser_mux8, its instance, and the wire loads of the bench nets.

    The data sources start at the first bit so that the operating point
    already holds the line's idle level.
    """
    cycles = serial_cycles(serial)
    clocks = tuple(f"{prefix}_ck{k}" for k in (1, 2, 4))
    data = tuple(f"{prefix}_d{k}" for k in range(8))
    lines, _ = txstim.tx_stimulus(cycles, FIRST_EDGE, supply_bench, clocks=clocks, data=data, prefix=prefix)
    kept = []
    for line in lines:
        name = line.split()[0]
        if name in {f"V{prefix}_{net}" for net in data}:
            net = name[len(prefix) + 2:]
            bit = data.index(net)
            points = txstim.data_pwl([cycle[bit] for cycle in cycles], FIRST_EDGE,
                                     initial=cycles[0][bit])
            line = f"{name} {prefix}_{net}_src 0 PWL(" + " ".join(f"{t} {v}" for t, v in points) + ")"
        kept.append(line)
    kept = lane.bench_lines(kept)
    bench_nets = [f"{prefix}_{net}_mid" for net in clocks] + list(clocks) + list(data)
    kept += [f"Cwire_{net} {net} 0 {{0.15f*wirescale}}" for net in bench_nets]
    kept.append(blocks.x(f"{prefix}_ser", "ser_mux8",
                         {**{f"d{k}": data[k] for k in range(8)}, "ck1": clocks[0], "ck2": clocks[1],
                          "ck4": clocks[2], "q": f"{prefix}_q", "vdd": supply, "vss": "0"}))
    return kept


def transient_control(step, stop, saved, data="wave.txt", options="klu gminsteps=0", uic=False):
    # A stop time half a step off the grid left ngspice a final step of 1e-24 s, which it
    # aborts as "timestep too small", so the stop is rounded up to whole steps.
    stop = math.ceil(stop / step - 1e-6) * step
    lines = []
    if options:
        lines.append(f".options {options}")
    lines += [f".tran {step:.4e} {stop:.6e}" + (" uic" if uic else ""), ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data} " + " ".join(saved), ".endc", ".end"]
    return lines


# TRANSMIT, CHANNEL AND FAR PAD

GATE_LOAD = """.subckt sampler_gates inp inn vss
Ninp vss inp vss vss nmos_lvt l=20n nfin=4
Ninn vss inn vss vss nmos_lvt l=20n nfin=4
.ends sampler_gates"""


def channel_lines(blocks, zqpu, supply, enable_n="0"):
    """Channel with pads, the victim's own termination, and bench terminations on the neighbours."""
    lines = [blocks.x("channel", "interposer3",
                      {"a_in": "agga_tx", "v_in": "pad_tx", "b_in": "aggb_tx", "a_out": "agga_rx",
                       "v_out": "pad_rx", "b_out": "aggb_rx", "gnd": "0"})]
    for pad in ("pad_tx", "pad_rx", "agga_tx", "agga_rx", "aggb_tx", "aggb_rx"):
        lines.append(f"Cpad_{pad} {pad} 0 {{150f*cscale}}")
    lines.append(blocks.termination("odt", "pad_rx", zqpu, supply, enable_n=enable_n))
    for pad in ("agga_rx", "aggb_rx"):
        lines.append(blocks.x(f"{pad}_term", "pod_term", {"pad": pad, "vterm": "vdd_agg"}))
    return lines


def tx_deck(header, netlist, bench_cells, zqpd, zqpu, vref_fraction, victim, neighbour_edges, stop):
    """Victim line, channel with both neighbours, rx_front on the victim's far pad.

    victim is the serial bit list of the victim's ser_mux8, or None for a
    released driver. neighbour_edges (fall, rise) are the mid-swing times of a
    kit buffer at the first neighbour's drv_pod input, or None for a quiet line.
    The neighbours' far ends carry bench terminations, as in the lane, and the
    samplers on the preamplifier are stood in for by their input gates.
    """
    blocks = Blocks(netlist)
    lines = head("lyspodslice characterisation: transmitter, channel and far pad", header, netlist,
                 ("ser_mux8", "drv_pod", "odt_pu", "rx_front", "interposer3", "pod_term"), bench_cells)
    lines.append(GATE_LOAD)
    for net in ("vdd_tx", "vdd_agg", "vdd_rx", "vdd_bench"):
        lines.append(f"V{net} {net} 0 {{vdd}}")

    # DRIVERS
    if victim is None:
        lines.append(blocks.driver("vic_drv", "vdd_tx", "pad_tx", zqpd, "vdd_tx"))
    else:
        lines += serialiser("vic", victim, "vdd_bench", "vdd_tx", blocks)
        lines.append(blocks.driver("vic_drv", "vic_q", "pad_tx", zqpd, "vdd_tx"))
    if neighbour_edges is not None:
        fall, rise = neighbour_edges
        points = [(0.0, 1), (fall - EDGE / 2, 1), (fall + EDGE / 2, 0), (rise - EDGE / 2, 0), (rise + EDGE / 2, 1)]
        lines.append(f"Vagg_src agg_src 0 pwl({' '.join(f'{t:.6e} {{{v}*vdd}}' for t, v in points)})")
        lines.append("Xagg_buf 0 vdd_bench agg_src agg_d bench_BUFx2_ASAP7_75t_L")
        lines.append("Cwire_agg_d agg_d 0 {0.15f*wirescale}")
        lines.append(blocks.driver("agg_drv", "agg_d", "agga_tx", zqpd, "vdd_agg"))

    # CHANNEL, PADS AND RECEIVER
    lines += channel_lines(blocks, zqpu, "vdd_rx")
    lines.append(f"Vvref vref 0 {{{vref_fraction:.6f}*vdd}}")
    lines += blocks.front("front", "pad_rx", "vref", "vdd_rx", "outp", "outn")
    lines += [f"Xgates{k} outp outn 0 sampler_gates" for k in range(2)]

    saved = ["v(pad_rx)", "v(pad_tx)", "v(outp)", "v(outn)"]
    saved += ["v(vic_q)"] if victim is not None else []
    saved += ["v(agg_d)"] if neighbour_edges is not None else []
    lines += transient_control(TX_STEP, stop, saved)
    return "\n".join(lines) + "\n", saved


def levels_deck(header, netlist, zqpd, zqpu, vref_fraction, source_stepping=False):
    """Far pad levels with the victim driver released and pulling down, at DC.

    With source_stepping, the operating points skip gmin stepping, which at ss_cold with the
    supply at 0.735 V and doubled wire loads settled on pad levels of -72 V.
    """
    blocks = Blocks(netlist)
    lines = head("lyspodslice characterisation: far pad levels", header, netlist,
                 ("drv_pod", "odt_pu", "rx_front", "interposer3", "pod_term"))
    for net in ("vdd_tx", "vdd_agg", "vdd_rx"):
        lines.append(f"V{net} {net} 0 {{vdd}}")
    lines.append("Vdata data 0 {vdd}")
    lines.append(blocks.driver("drv", "data", "pad_tx", zqpd, "vdd_tx"))
    lines += channel_lines(blocks, zqpu, "vdd_rx")
    lines.append(f"Vvref vref 0 {{{vref_fraction:.6f}*vdd}}")
    lines += blocks.front("front", "pad_rx", "vref", "vdd_rx", "outp", "outn")
    lines += [".control", "set filetype=ascii"]
    if source_stepping:
        lines.append("option gminsteps=0")
    lines += ["op", "write high.raw v(pad_rx) v(pad_tx)",
              "alter vdata dc=0", "op", "write low.raw v(pad_rx) v(pad_tx)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# PREAMPLIFIER

def preamp_deck(header, netlist, zqpu, vref, span=0.25, step=0.005):
    """DC transfer, operating point and AC response of rx_front at the lane's Vref.

    The pad is held by an ideal source, so the response is pad to output. The
    channel with its pad loads is in the edge tables.
    """
    blocks = Blocks(netlist)
    lines = head("lyspodslice characterisation: preamplifier", header, netlist, ("odt_pu", "rx_front"))
    lines.append("Vvdd_rx vdd_rx 0 {vdd}")
    lines.append(f"Vvref vref 0 {vref:.6f}")
    lines.append(f"Vpad pad 0 dc {vref:.6f} ac 1")
    lines.append("Cpad pad 0 {150f*cscale}")
    lines.append(blocks.termination("odt", "pad", zqpu, "vdd_rx"))
    lines += blocks.front("front", "pad", "vref", "vdd_rx", "outp", "outn")
    lines += blocks.sampler_loads("load", "outp", "outn", "vdd_rx")
    lines += [".control", "set filetype=ascii",
              f"dc vpad {vref - span:.6f} {vref + span + step / 2:.6f} {step:.6f}",
              "write dc.raw v(pad) v(vref) v(outp) v(outn)",
              "op", "write op.raw v(outp) v(outn) v(pad)",
              "ac dec 40 10meg 60g", "write ac.raw v(pad) v(outp) v(outn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# SAMPLER AND FLIP-FLOP

CLOCK_MID = 40e-12               # first sampler clock edge, mid-swing
PERIOD = 250e-12
SOURCE_OHM = 500                 # stands in for the preamplifier output


def sampler_deck(header, netlist, common_mode, copies, edges=1):
    """One short transient of independent sampler and flip-flop copies on one ideal clock.

    The clock rises through mid-swing at CLOCK_MID and every PERIOD after it,
    with 20 ps ramps. Each copy is a dict: kind 'sampler' with code, the
    differential input before and after the time 'at' (V), and optionally its
    own cell and common mode; or kind 'flop' with the data level before and
    after its edge at 'at' (fractions of vdd).
    Returns the deck, the saved vectors and the time at which decisions are read.
    """
    blocks = Blocks(netlist)
    lines = head("lyspodslice characterisation: sampler and flip-flop", header, netlist)
    lines.append("Vvdd_rx vdd_rx 0 {vdd}")
    lines.append(f"Vclk clk 0 pulse(0 {{vdd}} {CLOCK_MID - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} "
                 f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})")
    lines.append("Cwire_clk clk 0 {0.15f*wirescale}")
    last = CLOCK_MID + (edges - 1) * PERIOD
    read_at = last + 100e-12
    stop = read_at + 10e-12
    saved = []
    for index, copy in enumerate(copies):
        name = f"c{index}"
        at = copy.get("at")
        if copy["kind"] == "sampler":
            level = copy.get("common_mode", common_mode)
            for side, sign in (("p", 0.5), ("n", -0.5)):
                before = level + sign * copy["first"]
                after = level + sign * copy["second"]
                if at is None:
                    lines.append(f"V{name}{side} {name}_s{side} 0 {before:.6f}")
                else:
                    points = [(0.0, before), (at - 0.5e-12, before), (at + 0.5e-12, after), (stop + 1e-12, after)]
                    lines.append(f"V{name}{side} {name}_s{side} 0 pwl({pwl(points)})")
                lines.append(f"R{name}{side} {name}_s{side} {name}_in{side} {SOURCE_OHM}")
            lines.append(blocks.sampler(name, f"{name}_inp", f"{name}_inn", "clk", copy["code"], "vdd_rx",
                                        q=f"{name}_q", qb=f"{name}_qb", cell=copy.get("cell", "rx_sampler")))
            saved.append(f"v({name}_q)")
        elif copy["kind"] == "flop":
            points = [(0.0, copy["first"]), (at - EDGE / 2, copy["first"]), (at + EDGE / 2, copy["second"]),
                      (stop + 1e-12, copy["second"])]
            lines.append(f"V{name}d {name}_d 0 pwl({' '.join(f'{t:.6e} {{{v}*vdd}}' for t, v in points)})")
            lines.append(f"X{name} 0 vdd_rx clk {name}_d {name}_qn DFFHQNx1_ASAP7_75t_L")
            saved.append(f"v({name}_qn)")
        else:
            raise MeasureError(f"unknown copy kind {copy['kind']!r}")
    lines += transient_control(SAMPLER_STEP, stop, ["v(clk)"] + saved)
    return "\n".join(lines) + "\n", saved, read_at, stop


# VREF

def vref_dc_deck(header, netlist, codes, vdd):
    """Operating points of the ladder and the selector at each of codes.

    The first point also writes every ladder tap. The preamplifier's vref
    input is a gate, so it is left out of these DC points.
    """
    blocks = Blocks(netlist)
    lines = head("lyspodslice characterisation: vref levels", header, netlist, ("vref_decode",))
    lines.append("Vvdd_rx vdd_rx 0 {vdd}")
    lines += [f"Vcode{k} code{k} 0 0" for k in range(7)]
    lines += vref_blocks(blocks, "vdd_rx", "code")
    lines += [".control", "set filetype=ascii"]
    for index, code in enumerate(codes):
        bits = code_bits(code, 7)
        lines += [f"alter vcode{k} dc = {bits[k] * vdd:.6f}" for k in range(7)]
        lines += ["op", f"write op{index}.raw v(vref)"]
        if index == 0:
            lines.append("write taps.raw " + " ".join(f"v(vtap{k})" for k in range(128)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def vref_blocks(blocks, supply, code_prefix, load_vref=None, enable=None):
    # the code bits reach the selector through the bench's stand-in for the decode in lyspod_top
    selects = [*(f"fine{k}" for k in range(16)), *(f"coarse{k}" for k in range(8))]
    lines = [blocks.x("ladder", "vref_ladder", {"en": enable or supply, **{f"tap{k}": f"vtap{k}" for k in range(128)},
                                                "vdd": supply, "vss": "0"}),
             blocks.x("decode", "vref_decode", {**{f"code{k}": f"{code_prefix}{k}" for k in range(7)},
                                                **{name: f"sel_{name}" for name in selects}, "vss": "0"}),
             blocks.x("vmux", "vref_mux", {**{f"tap{k}": f"vtap{k}" for k in range(128)},
                                           **{name: f"sel_{name}" for name in selects},
                                           "vref": "vref", "vdd": supply, "vss": "0"})]
    if load_vref is not None:
        # the preamplifier's vref input is the load, with its pad at the Vref it is trained to
        lines.append(f"Vload_pad load_pad 0 {load_vref:.6f}")
        lines += blocks.front("load", "load_pad", "vref", supply, "load_outp", "load_outn")
    return lines


def vref_tran_deck(header, netlist, code, step_code, load_vref, enable_at, step_at, stop):
    """Ladder enabled at enable_at with the selector at code, then a code step at step_at."""
    blocks = Blocks(netlist)
    lines = head("lyspodslice characterisation: vref wake and settling", header, netlist, ("rx_front", "vref_decode"))
    lines.append("Vvdd_rx vdd_rx 0 {vdd}")
    # The enable reaches the ladder through 1 kOhm into 100 fF, because a 20 ps ramp on its
    # 512-fin switch stopped the ss_cold run at tap127 (timestep too small).
    lines.append(f"Ven en_source 0 pwl(0 0 {enable_at - EDGE / 2:.6e} 0 {enable_at + EDGE / 2:.6e} {{vdd}})")
    lines.append("Ren en_source en 1k")
    lines.append("Cen en 0 100f")
    old, new = code_bits(code, 7), code_bits(step_code, 7)
    for k in range(7):
        points = [(0.0, old[k]), (step_at - EDGE / 2, old[k]), (step_at + EDGE / 2, new[k])]
        lines.append(f"Vcode{k} code{k} 0 pwl({' '.join(f'{t:.6e} {{{v}*vdd}}' for t, v in points)})")
    lines += vref_blocks(blocks, "vdd_rx", "code", load_vref, enable="en")
    lines += transient_control(500e-12, stop, ["v(vref)", "v(en)"], options=None)
    return "\n".join(lines) + "\n"


# WAKE

def wake_deck(header, netlist, zqpu, vref_fraction, pad_level, enable_at, stop):
    """rx_front bias enable with its pad and Vref held, and the far pad after odt_en."""
    blocks = Blocks(netlist)
    lines = head("lyspodslice characterisation: bias and termination wake", header, netlist,
                 ("odt_pu", "rx_front", "interposer3", "pod_term"))
    lines.append(GATE_LOAD)
    for net in ("vdd_rx", "vdd_agg"):
        lines.append(f"V{net} {net} 0 {{vdd}}")
    lines.append(f"Ven en 0 pwl(0 0 {enable_at - EDGE / 2:.6e} 0 {enable_at + EDGE / 2:.6e} {{vdd}})")
    lines.append(f"Ven_n en_n 0 pwl(0 {{vdd}} {enable_at - EDGE / 2:.6e} {{vdd}} {enable_at + EDGE / 2:.6e} 0)")

    # BIAS
    lines.append(f"Vvref vref 0 {{{vref_fraction:.6f}*vdd}}")
    lines.append(f"Vpad bias_pad 0 {pad_level:.6f}")
    lines += blocks.front("front", "bias_pad", "vref", "vdd_rx", "outp", "outn", enable="en")
    lines += [f"Xgates_bias{k} outp outn 0 sampler_gates" for k in range(2)]

    # TERMINATION
    # The driver is released and only its pad is kept. With the termination off the line
    # floats, so it starts from ground, the slowest case.
    lines += channel_lines(blocks, zqpu, "vdd_rx", enable_n="en_n")
    lines.append(f"Vvref_pad vref_pad 0 {{{vref_fraction:.6f}*vdd}}")
    lines += blocks.front("padfront", "pad_rx", "vref_pad", "vdd_rx", "pad_outp", "pad_outn")
    lines += [f"Xgates{k} pad_outp pad_outn 0 sampler_gates" for k in range(2)]
    lines += [".ic v(pad_rx)=0 v(pad_tx)=0"]
    lines += transient_control(WAKE_STEP, stop, ["v(outp)", "v(outn)", "v(pad_rx)", "v(en)"])
    return "\n".join(lines) + "\n"


# STROBE PATH

def strobe_events(first_edge, edges):
    """Control PWLs of the two strobe source legs (1 = pulling low).

    DQS_t is held low from the start (static preamble), and edge k (DQS_t
    rising on even k) has its mid-swing at first_edge + k UI. With an odd
    count the burst ends with DQS_t high.
    """
    true_points = [(0.0, 1)]
    comp_points = [(0.0, 0)]
    for k in range(edges):
        middle = first_edge + k * UI
        rising = k % 2 == 0
        true_points += [(middle - EDGE / 2, 1 if rising else 0), (middle + EDGE / 2, 0 if rising else 1)]
        comp_points += [(middle - EDGE / 2, 0 if rising else 1), (middle + EDGE / 2, 1 if rising else 0)]
    return true_points, comp_points


def strobe_deck(header, netlist, bench_cells, zqpu, common_mode, delay_selects, first_edge, edges, gate_times,
                stop, uic=False, branches=None):
    """Strobe source, channel copies, terminations, dqs_rx, dqs_gate, spine, the lane's line at tap 7
    with clk_split, samplers and flip-flops, and two cells of a line at each other tap.

    branches maps a tap below 7 to the selects of a whole line at that tap, with its own clk_split,
    samplers and flip-flops (clock nets clk_t<k> and clkb_t<k>); a line loads its tap as the two cells do.
    """
    branches = dict(branches or {})
    if any(not 0 <= tap < 7 for tap in branches):
        raise MeasureError(f"strobe deck: branch taps {sorted(branches)} must lie in 0..6")
    blocks = Blocks(netlist)
    lines = head("lyspodslice characterisation: strobe path", header, netlist,
                 ("odt_pu", "spine", "dly_line", "interposer1", "pod_source"), bench_cells)
    for net in ("vdd_stb", "vdd_rx", "vdd_dum", "vdd_bench"):
        lines.append(f"V{net} {net} 0 {{vdd}}")

    # SOURCE AND CHANNEL
    true_points, comp_points = strobe_events(first_edge, edges)
    lines.append(f"Vdqst_ctl dqst_ctl 0 pwl({pwl(true_points)})")
    lines.append(f"Vdqsc_ctl dqsc_ctl 0 pwl({pwl(comp_points)})")
    for leg in ("dqst", "dqsc"):
        lines.append(blocks.x(f"{leg}_src", "pod_source", {"ctl": f"{leg}_ctl", "pad": f"{leg}_tx", "vss": "0"}))
        lines.append(blocks.x(f"{leg}_channel", "interposer1", {"in": f"{leg}_tx", "out": f"{leg}_rx", "gnd": "0"}))
        lines.append(f"Cpad_{leg}_tx {leg}_tx 0 {{150f*cscale}}")
        lines.append(f"Cpad_{leg}_rx {leg}_rx 0 {{150f*cscale}}")
        lines.append(blocks.termination(f"{leg}_odt", f"{leg}_rx", zqpu, "vdd_stb"))

    # RECEIVER, GATE AND SPINE
    lines.append(blocks.x("dqsrx", "dqs_rx", {"dqsp": "dqst_rx", "dqsn": "dqsc_rx", "en": "vdd_stb", "ck": "dqs_ck",
                                              "vdd": "vdd_stb", "vss": "0"}))
    # the gate is open from the start and gate_times toggle it
    points = [(0.0, 1)]
    level = 1
    for at in gate_times:
        points += [(at - EDGE / 2, level), (at + EDGE / 2, 1 - level)]
        level = 1 - level
    lines.append(f"Vgate_src gate_src 0 pwl({' '.join(f'{t:.6e} {{{v}*vdd}}' for t, v in points)})")
    lines.append("Xgate_buf 0 vdd_bench gate_src gate bench_BUFx2_ASAP7_75t_L")
    lines.append("Cwire_gate gate 0 {0.15f*wirescale}")
    lines.append(blocks.x("gate", "dqs_gate", {"ck": "dqs_ck", "gate": "gate", "ckg": "dqs_ckg",
                                               "vdd": "vdd_stb", "vss": "0"}))
    lines.append(blocks.x("spine", "spine", {"a": "dqs_ckg", **{f"t{k}": f"tap{k}" for k in range(8)},
                                             "vdd": "vdd_stb", "vss": "0"}))
    for k in range(7):
        if k not in branches:
            lines += blocks.delay_cell_stub(f"dummy{k}", f"tap{k}", "vdd_dum")

    # LINES AND SAMPLER CLOCKS
    lines.append(f"Vcmp cmp 0 {common_mode + 0.05:.6f}")
    lines.append(f"Vcmn cmn 0 {common_mode - 0.05:.6f}")
    zero = blocks.trim_zero()
    saved = ["v(dqst_tx)", "v(dqsc_tx)", "v(dqst_rx)", "v(dqsc_rx)", "v(dqs_ck)", "v(gate)", "v(dqs_ckg)",
             "v(clk)", "v(clkb)"]
    saved += [f"v(tap{k})" for k in range(8)]
    for tap, selects in [(7, delay_selects)] + sorted(branches.items()):
        own = "" if tap == 7 else f"_t{tap}"
        clk, clkb = f"clk{own}", f"clkb{own}"
        lines.append(blocks.x(f"dly{own}", "dly_line", {"a": f"tap{tap}", "y": f"dly_out{own}",
                                                        **{port: tie(bit, "vdd_rx") for port, bit in selects.items()},
                                                        "vdd": "vdd_rx", "vss": "0"}))
        lines.append(blocks.x(f"split{own}", "clk_split", {"a": f"dly_out{own}", "clk": clk, "clkb": clkb,
                                                           "vdd": "vdd_rx", "vss": "0"}))
        for name, clock, capture in (("even", clk, clkb), ("odd", clkb, clk)):
            lines.append(blocks.sampler(f"samp_{name}{own}", "cmp", "cmn", clock, zero, "vdd_rx",
                                        q=f"q_{name}{own}", qb=f"qb_{name}{own}"))
            lines.append(f"Xff_{name}{own} 0 vdd_rx {capture} q_{name}{own} qn_{name}{own} DFFHQNx1_ASAP7_75t_L")
        if tap != 7:
            saved += [f"v({clk})", f"v({clkb})"]
    lines += transient_control(STROBE_STEP, stop, saved, uic=uic)
    return "\n".join(lines) + "\n", saved
