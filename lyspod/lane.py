import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lyspod import align, bits, dlycode, energy, env, eye, kitcells, txstim, txvectors, wave
from lyspod.env import write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
CYCLE = 1e-9                      # eight bits a ck1 period
WORD_BITS = 16
BURST_START = 32                  # word 2, after the announcement word
BURST_BITS = 128
READ_BITS = 8                     # after the burst: its last decisions and their capture
SEED = 0x5A
AGGRESSOR_SEEDS = (0x21, 0x4C)
LADDER_LOW, LADDER_HIGH = 0.40, 1.0

BENCH_CELLS = ["INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"]
FLOP = "DFFHQNx1_ASAP7_75t_L"

SUPPLIES = {
    "vdd_tx": "serialiser and driver",
    "vdd_rx": "termination, preamplifier, Vref selector, samplers, own delay line and clock split",
    "vdd_stb": "strobe terminations, strobe receiver, gate and spine",
    "vdd_ref": "Vref ladder, shared by the eight DQ",
    "vdd_dum": "the seven other delay lines",
    "vdd_agg": "aggressor terminations",
    "vdd_bench": "bench buffers and clocks",
}
DQ_SUPPLIES = ("vdd_tx", "vdd_rx")
SHARED_SUPPLIES = ("vdd_stb", "vdd_ref")         # one eighth of each is counted against the DQ


class LaneError(RuntimeError):
    pass


@dataclass(frozen=True)
class DramTiming:
    static_preamble: int = 2        # tCK
    toggling_preamble: int = 6
    toggling_postamble: int = 6
    static_postamble: int = 2


@dataclass
class Timing:
    first_edge: float = 0.5e-9       # first ck1 rising edge, L(0)
    ramp: float = 100e-12            # supply ramp from 0 at the start of the transient
    vref_hold: float = 1e-9          # Vref held at its start value until then
    edge: float = 20e-12
    tail: float = 0.3e-9
    aggressor_lag: float = 100e-12   # pod_source control edge after L(n)
    strobe_lead: float = 0.0         # DQS edges after L(n), where the DQ leaves the transmitter pad
    iref: float = 50e-6
    step: float = 1.5e-12           # largest step, see the design notes (Lane)


@dataclass
class Codes:
    zqpd: int
    zqpu: int
    vref: int
    delay: int
    gate_open: int                   # UI into the announcement word
    latency: int                     # the DQ's bit latency, the decision that takes burst bit 0
    trim_even: int = None            # None: the sampler's zero code
    trim_odd: int = None


@dataclass
class Receiver:
    """Cells of the lane's front end and samplers, by default the plain ones."""
    path: Path = None                # netlist holding the cells below; None: the plain cells
    front: str = "rx_front"
    samplers: dict = field(default_factory=lambda: {"even": "rx_sampler", "odd": "rx_sampler"})


@dataclass
class Stimulus:
    serial: list                     # bits from L(0), 1 = pad high
    aggressor_a: list
    aggressor_b: list
    burst_start: int = BURST_START
    burst_bits: int = BURST_BITS
    dram: DramTiming = field(default_factory=DramTiming)
    timing: Timing = field(default_factory=Timing)
    stop_index: int = None           # None: the strobe's release

    @property
    def cycles(self):
        if len(self.serial) % 8:
            raise LaneError(f"{len(self.serial)} serial bits are not whole 8 bit cycles")
        return [list(self.serial[k:k + 8]) for k in range(0, len(self.serial), 8)]

    def launch(self, index):
        # nominal launch L(n) of serial bit n
        return self.timing.first_edge + index * UI

    @property
    def announce(self):
        return self.burst_start - WORD_BITS

    @property
    def static_start(self):
        return self.burst_start - 2 * (self.dram.static_preamble + self.dram.toggling_preamble)

    @property
    def toggle_start(self):
        return self.burst_start - 2 * self.dram.toggling_preamble

    @property
    def toggle_stop(self):
        return self.burst_start + self.burst_bits + 2 * self.dram.toggling_postamble

    @property
    def release(self):
        return self.toggle_stop + 2 * self.dram.static_postamble

    def gate_close(self, gate_open):
        # the gate moves with the strobe, so an opening in the middle of the static preamble closes
        # in the middle of the static postamble, as lyspod_burst does
        return self.announce + gate_open + self.toggle_stop - self.static_start

    @property
    def stop(self):
        index = self.release if self.stop_index is None else self.stop_index
        return self.launch(index) + self.timing.tail


def prbs_streams(folder, count):
    """PRBS7 from the RTL for the victim and the two aggressors, count bits each."""
    words = -(-count // WORD_BITS)
    streams = []
    for seed in (SEED, *AGGRESSOR_SEEDS):
        _, serial = txvectors.make_vectors(Path(folder) / f"rtl_{seed:02x}", words, seed)
        streams.append(list(serial[:count]))
    return streams


def burst_stimulus(folder, burst_bits=BURST_BITS, timing=None):
    """One burst of PRBS7 from the RTL, idle (all ones) before it and up to the strobe's release."""
    stimulus = Stimulus(serial=[], aggressor_a=[], aggressor_b=[], burst_bits=burst_bits,
                        timing=timing or Timing())
    total = stimulus.release + (-stimulus.release % 8)
    after = total - BURST_START - burst_bits
    streams = [[1] * BURST_START + stream + [1] * after for stream in prbs_streams(folder, burst_bits)]
    stimulus.serial, stimulus.aggressor_a, stimulus.aggressor_b = streams
    return stimulus


# DECK PIECES

def subckt_ports(path, name):
    """Port list of subcircuit `name` in a SPICE file, continuation lines included."""
    text = Path(path).read_text().splitlines()
    for index, line in enumerate(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in text[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise LaneError(f"no subcircuit {name} in {path}")


def instance(label, path, name, nets):
    """An X line for `name`, connecting its ports by name from `nets`."""
    ports = subckt_ports(path, name)
    missing = [port for port in ports if port not in nets]
    extra = [port for port in nets if port not in ports]
    if missing or extra:
        raise LaneError(f"{name}: ports not connected {missing}, unknown ports {extra}")
    return f"X{label} " + " ".join(nets[port] for port in ports) + f" {name}"


def strobe_front(true_pwl, comp_pwl, zqpu):
    """The DRAM strobe up to dqs_ck: the two pod_source legs driven by PWL control texts, their
    interposer1 copies with pad loads, odt_pu at code zqpu on each far pad and dqs_rx, on vdd_stb."""
    spice = ROOT / "spice"
    lines = [f"Vdqst_ctl dqst_ctl 0 pwl({true_pwl})", f"Vdqsc_ctl dqsc_ctl 0 pwl({comp_pwl})"]
    zqpu_n = [1 - bit for bit in bits_of(zqpu, 6)]
    for leg in ("dqst", "dqsc"):
        lines.append(instance(f"{leg}_src", ROOT / "benches" / "pod_source.sp", "pod_source",
                              {"ctl": f"{leg}_ctl", "pad": f"{leg}_tx", "vss": "0"}))
        lines.append(instance(f"{leg}_channel", ROOT / "channel" / "interposer.sp", "interposer1",
                              {"in": f"{leg}_tx", "out": f"{leg}_rx", "gnd": "0"}))
        lines += [f"Cpad_{leg}_{end} {leg}_{end} 0 {{150f*cscale}}" for end in ("tx", "rx")]
        lines.append(instance(f"{leg}_odt", spice / "odt_pu.sp", "odt_pu",
                              {"en_n": "0", **{f"zq_n{k}": "vdd_stb" if zqpu_n[k] else "0" for k in range(6)},
                               "pad": f"{leg}_rx", "vdd": "vdd_stb", "vss": "0"}))
    lines.append(instance("dqsrx", spice / "dqs_rx.sp", "dqs_rx",
                          {"dqsp": "dqst_rx", "dqsn": "dqsc_rx", "en": "vdd_stb", "ck": "dqs_ck",
                           "vdd": "vdd_stb", "vss": "0"}))
    return lines


def bits_of(code, width):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < (1 << width):
        raise LaneError(f"code {code!r} does not fit {width} bits")
    return [(int(code) >> k) & 1 for k in range(width)]


def vref_selects(code):
    """The one-hot selects of vref_mux that lyspod_top decodes from a 7 b Vref code."""
    bits_of(code, 7)
    fine, coarse = int(code) & 15, int(code) >> 4
    return {**{f"fine{k}": int(k == fine) for k in range(16)},
            **{f"coarse{k}": int(k == coarse) for k in range(8)}}


def trim_width(path=None):
    """Width of the sampler trim, from the trim ports of rx_sampler."""
    ports = subckt_ports(path or ROOT / "spice" / "rx_sampler.sp", "rx_sampler")
    trims = sorted(int(port[4:]) for port in ports if re.fullmatch(r"trim\d+", port))
    if not trims or trims != list(range(len(trims))):
        raise LaneError(f"rx_sampler trim ports are not trim0..trimN: {ports}")
    return len(trims)


def pwl_bits(name, node, levels, start, ui, high, edge):
    points = [(0.0, high if levels[0] else 0.0)]
    level = levels[0]
    for index, bit in enumerate(levels[1:], start=1):
        if bit != level:
            t = start + index * ui
            points.append((t, high if level else 0.0))
            points.append((t + edge, high if bit else 0.0))
            level = bit
    body = " ".join(f"{t:.4e} {v}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def strobe_control(stimulus):
    """PWL points of the two pod_source controls (1 pulls the leg low) of the strobe.

    Both legs are released outside the burst. DQS_t is pulled low for the
    static preamble, both legs toggle on the L grid from the toggling
    preamble to the end of the toggling postamble, and DQS_t stays low for
    the static postamble. Every control edge is centred on its instant, as
    the model and the strobe characterisation place it.
    """
    edge = stimulus.timing.edge
    launch = lambda index: stimulus.launch(index) + stimulus.timing.strobe_lead
    t_points = [(0.0, 0.0)]
    c_points = [(0.0, 0.0)]

    def move(points, t, level):
        if points[-1][1] != level:
            points += [(t - edge / 2, points[-1][1]), (t + edge / 2, level)]

    move(t_points, launch(stimulus.static_start), 1.0)
    for index in range(stimulus.toggle_start, stimulus.toggle_stop):
        rising = (index - stimulus.toggle_start) % 2 == 0
        move(t_points, launch(index), 0.0 if rising else 1.0)
        move(c_points, launch(index), 1.0 if rising else 0.0)
    move(t_points, launch(stimulus.release), 0.0)
    move(c_points, launch(stimulus.release), 0.0)
    text = lambda points: " ".join(f"{a:.4e} {b}" for a, b in points)
    return text(t_points), text(c_points)


def gate_times(stimulus, gate_open, ser_latency):
    """Mid-swing instants of the gate input's opening and closing edges."""
    if not 0 <= gate_open < 64:
        raise LaneError(f"gate_open {gate_open} is outside 0..63")
    opening = stimulus.launch(stimulus.announce + gate_open) + ser_latency
    closing = stimulus.launch(stimulus.gate_close(gate_open)) + ser_latency
    return opening, closing


def driven_nets(deck):
    """Nets that a bench voltage source sets against ground: supplies, controls, bench sources."""
    nets = set()
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 3 and words[0][:1] in "Vv" and words[2] == "0":
            nets.add(words[1].lower())
    return nets


def check_rails(waves, vdd, bench, slack=0.1):
    """Raise if a circuit node leaves the rails by more than slack anywhere in a run.

    waves maps v(net) to samples. Nets in bench (bench controls and sources)
    are not circuit nodes and are skipped: the pod_source controls run from
    0 to 1 V whatever the supply.
    """
    checked = 0
    for name, values in waves.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        net = name[2:-1].lower()
        if net in bench:
            continue
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise LaneError(f"{net} holds no finite samples")
        low, high = float(values.min()), float(values.max())
        if low < -slack or high > vdd + slack:
            worst = low if -low > high - vdd else high
            raise LaneError(f"{net} reaches {worst:.4g} V, outside the rails of {vdd:.4g} V")
        checked += 1
    if checked == 0:
        raise LaneError("no circuit node to check against the rails")
    return checked


def run_ngspice(deck_path, folder, timeout):
    log = folder / (deck_path.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        raise LaneError(f"ngspice failed on {deck_path.name} (exit {result.returncode}); see {log}")
    return log


def bench_lines(lines):
    # bench drivers and stand-in loads use the plain kit views, see kitcells
    out = []
    for line in lines:
        for cell in BENCH_CELLS:
            line = re.sub(rf"(?<![\w]){cell}\b", f"bench_{cell}", line)
        out.append(line)
    return out


def tran_line(step, stop):
    # A stop off the step grid can leave ngspice a last step too small to take, so it is
    # rounded up to whole steps.
    return f".tran {step:.3e} {math.ceil(stop / step - 1e-6) * step:.4e} uic"


def ramped_supplies(names, ramp):
    return [f"V{name} {name} 0 pwl(0 0 {ramp:.4e} {{vdd}})" for name in names]


def lane_deck(header, netlist, bench_netlist, stimulus, codes, tx_lines, vref_start, ser_latency,
              delay_selects=dlycode.selects, probe_selects=None, receiver=None):
    """The transistor lane: TX, channel with aggressors, strobe path and receiver.

    The transient starts from every node at 0 V with the supplies ramping, so
    no operating point is solved. With probe_selects, a second line at the top
    code is added whose output is saved, for the characterisation run. receiver
    is a Receiver whose front end and samplers, with their threshold offsets,
    take the place of rx_front and rx_sampler.
    """
    timing = stimulus.timing
    spice = ROOT / "spice"
    level = {name: str(ROOT / path) for name, path in
             (("ser_mux8", "spice/ser_mux8.sp"), ("drv_pod", "spice/drv_pod.sp"),
              ("odt_pu", "spice/odt_pu.sp"), ("rx_front", "spice/rx_front.sp"),
              ("spine", "spice/spine.sp"), ("dly_line", "spice/dly_line.sp"),
              ("interposer3", "channel/interposer.sp"), ("interposer1", "channel/interposer.sp"),
              ("pod_source", "benches/pod_source.sp"), ("pod_term", "benches/pod_term.sp"))}
    leaf = lambda name: str(spice / f"{name}.sp")

    lines = ["lyspodslice lane on transistors",
             f".include {header}", f".include {netlist}", f".include {bench_netlist}"]
    lines += [f".include {path}" for path in sorted(set(level.values()))]
    rx_cells = receiver or Receiver()
    if receiver is not None:
        lines.append(f".include {receiver.path}")

    # SUPPLIES
    lines += ramped_supplies(SUPPLIES, timing.ramp)
    tie_tx = lambda bit: "vdd_tx" if bit else "0"
    tie_rx = lambda bit: "vdd_rx" if bit else "0"

    # TRANSMIT
    lines += bench_lines(tx_lines)
    # Nets between bench cells carry the same wire load as the IP's nets. Without
    # it the bare node inside a clock driver stopped the ff_cold run (timestep
    # too small).
    bench_nets = [f"tx_ck{k}_mid" for k in (1, 2, 4)] + ["ck1", "ck2", "ck4"] + [f"d{k}" for k in range(8)]
    lines += [f"Cwire_{net} {net} 0 {{0.15f*wirescale}}" for net in bench_nets]
    lines.append(instance("ser", level["ser_mux8"], "ser_mux8",
                          {**{f"d{k}": f"d{k}" for k in range(8)}, "ck1": "ck1", "ck2": "ck2",
                           "ck4": "ck4", "q": "txq", "vdd": "vdd_tx", "vss": "0"}))
    zqpd = bits_of(codes.zqpd, 6)
    lines.append(instance("drv", level["drv_pod"], "drv_pod",
                          {"d": "txq", "oe": "vdd_tx", **{f"zq{k}": tie_tx(zqpd[k]) for k in range(6)},
                           "pad": "pad_tx", "vdd": "vdd_tx", "vss": "0"}))

    # CHANNEL AND AGGRESSORS
    lines.append(instance("channel", level["interposer3"], "interposer3",
                          {"a_in": "agga_tx", "v_in": "pad_tx", "b_in": "aggb_tx", "a_out": "agga_rx",
                           "v_out": "pad_rx", "b_out": "aggb_rx", "gnd": "0"}))
    for pad in ("pad_tx", "pad_rx", "agga_tx", "agga_rx", "aggb_tx", "aggb_rx"):
        lines.append(f"Cpad_{pad} {pad} 0 {{150f*cscale}}")
    for name, levels in (("agga", stimulus.aggressor_a), ("aggb", stimulus.aggressor_b)):
        control = [1 - bit for bit in levels]
        lines.append(pwl_bits(f"V{name}", f"{name}_ctl", control, timing.first_edge + timing.aggressor_lag,
                              UI, 1.0, timing.edge))
        lines.append(instance(f"{name}_src", level["pod_source"], "pod_source",
                              {"ctl": f"{name}_ctl", "pad": f"{name}_tx", "vss": "0"}))
        lines.append(instance(f"{name}_term", level["pod_term"], "pod_term",
                              {"pad": f"{name}_rx", "vterm": "vdd_agg"}))

    # STROBE
    lines += strobe_front(*strobe_control(stimulus), codes.zqpu)
    opening, closing = gate_times(stimulus, codes.gate_open, ser_latency)
    half = timing.edge / 2
    lines.append(f"Vgate gate 0 pwl(0 0 {opening - half:.4e} 0 {opening + half:.4e} {{vdd}} "
                 f"{closing - half:.4e} {{vdd}} {closing + half:.4e} 0)")
    lines.append(instance("gate", leaf("dqs_gate"), "dqs_gate",
                          {"ck": "dqs_ck", "gate": "gate", "ckg": "dqs_ckg", "vdd": "vdd_stb", "vss": "0"}))
    lines.append(instance("spine", level["spine"], "spine",
                          {"a": "dqs_ckg", **{f"t{k}": f"tap{k}" for k in range(8)},
                           "vdd": "vdd_stb", "vss": "0"}))
    # The seven other lines load the spine through their input stages, so each
    # is simulated as its first two cells, loads off; the rest of a line never
    # reaches the spine.
    for k in range(7):
        lines.append(instance(f"dummy{k}_0", leaf("dly_cellp"), "dly_cellp",
                              {"a": f"tap{k}", "y": f"dummy_mid{k}", "fine_n": "vdd_dum", "coarse_n": "vdd_dum",
                               "vdd": "vdd_dum", "vss": "0"}))
        lines.append(instance(f"dummy{k}_1", leaf("dly_cell"), "dly_cell",
                              {"a": f"dummy_mid{k}", "y": f"dummy_out{k}", "fine": "0", "coarse": "0",
                               "vdd": "vdd_dum", "vss": "0"}))
    own = delay_selects(codes.delay)
    lines.append(instance("dly", level["dly_line"], "dly_line",
                          {"a": "tap7", "y": "dly_out", **{port: tie_rx(bit) for port, bit in own.items()},
                           "vdd": "vdd_rx", "vss": "0"}))
    if probe_selects is not None:
        lines.append(instance("probe", level["dly_line"], "dly_line",
                              {"a": "tap7", "y": "probe_out",
                               **{port: tie_rx(bit) for port, bit in probe_selects.items()},
                               "vdd": "vdd_rx", "vss": "0"}))
        lines.append("Xprobe_load 0 vdd_rx probe_out probe_load bench_INVx2_ASAP7_75t_L")
    lines.append(instance("split", leaf("clk_split"), "clk_split",
                          {"a": "dly_out", "clk": "clk", "clkb": "clkb", "vdd": "vdd_rx", "vss": "0"}))

    # RECEIVE
    zqpu_n = [1 - bit for bit in bits_of(codes.zqpu, 6)]
    lines.append(instance("odt", level["odt_pu"], "odt_pu",
                          {"en_n": "0", **{f"zq_n{k}": tie_rx(zqpu_n[k]) for k in range(6)},
                           "pad": "pad_rx", "vdd": "vdd_rx", "vss": "0"}))
    lines.append(instance("ladder", leaf("vref_ladder"), "vref_ladder",
                          {"en": "vdd_ref", **{f"tap{k}": f"vtap{k}" for k in range(128)},
                           "vdd": "vdd_ref", "vss": "0"}))
    lines.append(instance("vmux", leaf("vref_mux"), "vref_mux",
                          {**{f"tap{k}": f"vtap{k}" for k in range(128)},
                           **{port: tie_rx(bit) for port, bit in vref_selects(codes.vref).items()},
                           "vref": "vref", "vdd": "vdd_rx", "vss": "0"}))
    lines.append(f"Iref vdd_rx iref pwl(0 0 {timing.ramp:.4e} {timing.iref:.4e})")
    # Vref's decoupling charges in over 100 ns, and the supply ramp pulled it
    # 15 mV low at ss_cold. A bench switch holds it at the value of the ladder
    # and selector alone until the ramp is over.
    hold = timing.vref_hold
    lines += [f"Vvref_hold vref_hold 0 pwl(0 0 {timing.ramp:.4e} {vref_start:.6g})",
              f"Vvref_hold_ctl vref_hold_ctl 0 pwl(0 1 {hold:.4e} 1 {hold + timing.edge:.4e} 0)",
              "Svref_hold vref vref_hold vref_hold_ctl 0 vref_hold_switch",
              ".model vref_hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15"]
    lines.append(instance("front", rx_cells.path or level["rx_front"], rx_cells.front,
                          {"pad": "pad_rx", "vref": "vref", "cal": "0", "en": "vdd_rx", "iref": "iref",
                           "outp": "outp", "outn": "outn", "vdd": "vdd_rx", "vss": "0"}))
    width = trim_width(leaf("rx_sampler"))
    for name, clock, capture in (("even", "clk", "clkb"), ("odd", "clkb", "clk")):
        code = getattr(codes, f"trim_{name}")
        trim = bits_of(1 << (width - 1) if code is None else code, width)
        lines.append(instance(f"samp_{name}", rx_cells.path or leaf("rx_sampler"), rx_cells.samplers[name],
                              {"inp": "outp", "inn": "outn", "clk": clock,
                               **{f"trim{k}": tie_rx(trim[k]) for k in range(width)},
                               "q": f"q_{name}", "qb": f"qb_{name}", "vdd": "vdd_rx", "vss": "0"}))
        lines.append(f"Xff_{name} 0 vdd_rx {capture} q_{name} qn_{name} {FLOP}")

    # ANALYSIS
    saved = ["pad_rx", "outp", "outn", "vref", "iref", "clk", "clkb", "q_even", "q_odd", "qn_even", "qn_odd",
             "dqs_ck", "dqs_ckg", "tap7", "dly_out", "txq", "gate"]
    if probe_selects is not None:
        saved.append("probe_out")
    currents = [f"i(V{name})" for name in SUPPLIES]
    # The delay cells' off switches leave their plates on nothing but leakage, which at ss_cold
    # with doubled wire loads cost several times the CPU per accepted step. A 1 TOhm shunt on every
    # node gives them a DC path with a time constant of milliseconds.
    lines.append(".options klu rshunt=1e12")
    lines.append(".save " + " ".join(f"v({net})" for net in saved) + " " + " ".join(currents))
    lines.append(tran_line(timing.step, stimulus.stop))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata lane.txt " + " ".join(f"v({net})" for net in saved) + " " + " ".join(currents),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saved, currents


# SMALL DECKS

VREF_SETTLE = 600e-9


def vref_deck(header, netlist, code, ramp=None):
    """Ladder and selector alone: the operating point, or with a ramp, powered up and left to settle."""
    spice = ROOT / "spice"
    lines = ["lyspodslice Vref start value", f".include {header}", f".include {netlist}"]
    lines += ramped_supplies(["vdd_rx"], ramp) if ramp else ["Vvdd_rx vdd_rx 0 {vdd}"]
    lines.append(instance("ladder", spice / "vref_ladder.sp", "vref_ladder",
                          {"en": "vdd_rx", **{f"tap{k}": f"vtap{k}" for k in range(128)},
                           "vdd": "vdd_rx", "vss": "0"}))
    lines.append(instance("vmux", spice / "vref_mux.sp", "vref_mux",
                          {**{f"tap{k}": f"vtap{k}" for k in range(128)},
                           **{port: "vdd_rx" if bit else "0" for port, bit in vref_selects(code).items()},
                           "vref": "vref", "vdd": "vdd_rx", "vss": "0"}))
    if not ramp:
        lines += [".options klu", ".control", "op", "print v(vref)", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    # Gear integration and 100 ps steps at most, because trapezoidal integration
    # and 1 ns steps both stopped on the ladder's 1 Ohm top strap at ss_cold with
    # doubled wire loads (timestep too small).
    lines += [".options klu method=gear reltol=1e-4", ".save v(vref)", f".tran 1p {VREF_SETTLE:.4e} 0 100p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata vref.txt v(vref)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


VREF_PRINTED = re.compile(r"^v\(vref\)\s*=\s*(\S+)\s*$", re.MULTILINE)


def printed_vref(text, vdd):
    """The one Vref that an operating-point log prints, or None where there is none or it is not sensible."""
    found = VREF_PRINTED.findall(text)
    if len(found) != 1:
        return None
    try:
        value = float(found[0])
    except ValueError:
        return None
    return value if 0 < value < vdd else None


def vref_start(corner, folder, code, ramp=Timing.ramp):
    """Settled Vref at a code, from the operating point of the ladder and selector alone.

    Where the operating point does not converge, the ladder is powered up in a
    transient and left to settle instead, which gives the same level in about
    forty times the CPU time.
    """
    run = Path(folder) / f"vref_{code}"
    run.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run)
    path = run / "vref_op.sp"
    path.write_text(vref_deck(corner.header, corner.netlist, code))
    try:
        settled = printed_vref(Path(run_ngspice(path, run, timeout=600)).read_text(), corner.vdd)
    except LaneError:
        settled = None
    if settled is not None:
        return settled

    path = run / "vref.sp"
    path.write_text(vref_deck(corner.header, corner.netlist, code, ramp))
    log = run_ngspice(path, run, timeout=600)
    wave.check_log(log, VREF_SETTLE, run / "vref.txt")
    data = wave.read_wrdata(run / "vref.txt", ["v(vref)"])
    time, value = data["time"], data["v(vref)"]
    earlier = np.interp(VREF_SETTLE - 50e-9, time, value)
    if abs(value[-1] - earlier) > 0.2e-3:
        raise LaneError(f"Vref still moves {abs(value[-1] - earlier) * 1e3:.2f} mV in the last 50 ns")
    return float(value[-1])


def serialiser_deck(header, netlist, bench_netlist, tx_lines, stop, step):
    lines = ["lyspodslice serialiser latency", f".include {header}", f".include {netlist}",
             f".include {bench_netlist}", f".include {ROOT / 'spice' / 'ser_mux8.sp'}",
             f".include {ROOT / 'spice' / 'drv_pod.sp'}"]
    lines += ramped_supplies(["vdd_tx", "vdd_bench"], Timing.ramp)
    lines += bench_lines(tx_lines)
    lines += [f"Cwire_{net} {net} 0 {{0.15f*wirescale}}" for net in ["ck1", "ck2", "ck4"] + [f"d{k}" for k in range(8)]]
    lines.append(instance("ser", ROOT / "spice" / "ser_mux8.sp", "ser_mux8",
                          {**{f"d{k}": f"d{k}" for k in range(8)}, "ck1": "ck1", "ck2": "ck2",
                           "ck4": "ck4", "q": "txq", "vdd": "vdd_tx", "vss": "0"}))
    lines.append(instance("drv", ROOT / "spice" / "drv_pod.sp", "drv_pod",
                          {"d": "txq", "oe": "vdd_tx", **{f"zq{k}": "vdd_tx" if k == 5 else "0" for k in range(6)},
                           "pad": "pad", "vdd": "vdd_tx", "vss": "0"}))
    lines += ["Rterm pad vdd_tx 60", "Cpad pad 0 {150f*cscale}",
              ".options klu", ".save v(txq)", tran_line(step, stop),
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata ser.txt v(txq)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def serialiser_latency(corner, folder, words=2, timing=None):
    """L(n) to the mid-swing crossing at the ser_mux8 output, on its own deck."""
    timing = timing or Timing()
    run = Path(folder) / "serialiser"
    run.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run)
    cycles, serial = txvectors.make_vectors(run / "rtl", words, SEED)
    bench_netlist = run / "bench_cells.sp"
    bench_netlist.write_text(kitcells.bench_cells(BENCH_CELLS))
    tx_lines, _ = txstim.tx_stimulus(cycles, timing.first_edge, "vdd_bench")
    stop = timing.first_edge + len(cycles) * CYCLE + timing.tail
    path = run / "ser.sp"
    path.write_text(serialiser_deck(corner.header, corner.netlist, bench_netlist, tx_lines, stop, timing.step))
    log = run_ngspice(path, run, timeout=900)
    wave.check_log(log, stop, run / "ser.txt")
    data = wave.read_wrdata(run / "ser.txt", ["v(txq)"])
    return align.edge_latency(data["time"], data["v(txq)"], corner.vdd / 2, timing.first_edge, UI, serial,
                              first_bit=8)


FLOP_OFFSETS = np.arange(-6e-12, 42e-12, 4e-12)    # data edge ahead of the clock edge
FLOP_PUSHOUT = 1.10


def flop_deck(header, netlist, offsets, t_clock, edge, stop):
    """The lane's capture flip-flop at many data-to-clock offsets, both data edges, in one run."""
    lines = ["lyspodslice capture flip-flop setup", f".include {header}", f".include {netlist}"]
    lines += ramped_supplies(["vdd_ff"], Timing.ramp)
    load = t_clock / 2
    lines.append(f"Vck ck 0 pwl(0 0 {load - edge / 2:.4e} 0 {load + edge / 2:.4e} {{vdd}} "
                 f"{load + 100e-12:.4e} {{vdd}} {load + 100e-12 + edge:.4e} 0 "
                 f"{t_clock - edge / 2:.4e} 0 {t_clock + edge / 2:.4e} {{vdd}})")
    names = []
    for index, offset in enumerate(offsets):
        at = t_clock - offset
        for direction, (before, after) in (("rise", ("0", "{vdd}")), ("fall", ("{vdd}", "0"))):
            name = f"{direction}{index}"
            lines.append(f"Vd_{name} d_{name} 0 pwl(0 {before} {at - edge / 2:.4e} {before} "
                         f"{at + edge / 2:.4e} {after})")
            lines.append(f"Xff_{name} 0 vdd_ff ck d_{name} qn_{name} {FLOP}")
            lines.append(f"Cq_{name} qn_{name} 0 {{0.15f*wirescale}}")
            names.append(name)
    lines += [".options klu", ".save v(ck) " + " ".join(f"v(qn_{name})" for name in names),
              f".tran 1p {stop:.4e} uic", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata flop.txt v(ck) " + " ".join(f"v(qn_{name})" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def flop_setup(corner, folder, offsets=FLOP_OFFSETS, edge=20e-12):
    """Setup time of the capture flip-flop: clock to output 10 % longer than with early data."""
    run = Path(folder) / "flop"
    run.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run)
    t_clock, stop = 400e-12, 520e-12
    deck, names = flop_deck(corner.header, corner.netlist, offsets, t_clock, edge, stop)
    path = run / "flop.sp"
    path.write_text(deck)
    log = run_ngspice(path, run, timeout=900)
    wave.check_log(log, stop, run / "flop.txt")
    data = wave.read_wrdata(run / "flop.txt", ["v(ck)"] + [f"v(qn_{name})" for name in names])
    worst = -np.inf
    for direction in ("rise", "fall"):
        outputs = [data[f"v(qn_{direction}{index})"] for index in range(len(offsets))]
        setup = align.setup_from_pushout(data["time"], data["v(ck)"], outputs, offsets, corner.vdd / 2,
                                         t_clock - 50e-12, 1 if direction == "fall" else 0, FLOP_PUSHOUT)
        worst = max(worst, setup)
    return worst


# LANE RUN

def simulate(corner, folder, name, stimulus, codes, ser_latency, probe_code=None, receiver=None):
    """One lane transient; returns its waveforms."""
    folder = Path(folder)
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run)
    bench_netlist = run / "bench_cells.sp"
    bench_netlist.write_text(kitcells.bench_cells(BENCH_CELLS))
    tx_lines, _ = txstim.tx_stimulus(stimulus.cycles, stimulus.timing.first_edge, "vdd_bench")
    start = vref_start(corner, run, codes.vref, stimulus.timing.ramp)
    probe = None if probe_code is None else dlycode.selects(probe_code)
    deck, saved, currents = lane_deck(corner.header, corner.netlist, bench_netlist, stimulus, codes, tx_lines,
                                      start, ser_latency, probe_selects=probe, receiver=receiver)
    path = run / "lane.sp"
    path.write_text(deck)
    log = run_ngspice(path, run, timeout=3600)
    wave.check_log(log, stimulus.stop, run / "lane.txt")
    data = wave.read_wrdata(run / "lane.txt", [f"v({net})" for net in saved] + currents)
    check_rails(data, corner.vdd, driven_nets(deck))
    data["vref_start"] = start
    return data


def eye_centres(time, differential, stimulus, lag_max=1.5e-9):
    """Data latency, eye and the centre instant of each burst bit at the preamplifier output."""
    first = stimulus.launch(stimulus.burst_start)
    burst = stimulus.serial[stimulus.burst_start:stimulus.burst_start + stimulus.burst_bits]
    latency = align.data_latency(time, differential, UI, first, burst, 0.0, lag_max)
    t0 = first + latency - UI / 2
    opening = eye.eye_from_bits(time, differential, UI, t0, burst)
    centres = t0 + (np.arange(len(burst)) + opening.centre_phase) * UI
    return latency, opening, centres


def relative_error(model, reference):
    """|model - reference| in percent of the reference."""
    if not (math.isfinite(model) and math.isfinite(reference)) or reference <= 0:
        raise LaneError(f"cannot compare {model!r} with a reference of {reference!r}")
    return abs(model - reference) / reference * 100.0


def run_lane(corner, folder, codes, ser_latency=None, setup=None, name="lane", timing=None, receiver=None,
             tsample=0.0):
    """The lane at one corner with the codes given.

    Returns its figures by name, the stimulus and the preamplifier's
    differential output as (time, value). ser_latency (s) places the gate; by
    default it is measured on a serialiser deck of its own. setup (s) is the
    capture flip-flop's setup time; by default it is measured as well.
    """
    folder = Path(folder)
    vdd = corner.vdd
    if ser_latency is None:
        ser_latency = serialiser_latency(corner, folder)
    if setup is None:
        setup = flop_setup(corner, folder)
    stimulus = burst_stimulus(folder, timing=timing)
    stimulus.stop_index = stimulus.burst_start + stimulus.burst_bits + READ_BITS
    before = env.cpu_seconds()
    data = simulate(corner, folder, name, stimulus, codes, ser_latency, receiver=receiver)
    t = data["time"]
    figures = {"ser_latency_ps": ser_latency * 1e12, "flop_setup_ps": setup * 1e12,
               "vref_start_mv": data["vref_start"] * 1e3,
               "cpu_lane_decks_s": env.cpu_seconds() - before}

    # DECISIONS AT A FIXED LATENCY FROM THE GATE
    opening, _ = gate_times(stimulus, codes.gate_open, ser_latency)
    strobe = bits.crossings(t, data["v(dqs_ck)"], vdd / 2, "rise")
    strobe = strobe[strobe > opening]
    if strobe.size == 0:
        raise LaneError("no strobe edge reaches the gate after it opens")
    figures["gate_lead_ps"] = (strobe[0] - opening) * 1e12
    decisions = align.gated_decisions(t, data["v(clk)"], data["v(clkb)"], data["v(qn_even)"], data["v(qn_odd)"],
                                      vdd / 2, opening, UI)
    sent = stimulus.serial[stimulus.burst_start:stimulus.burst_start + stimulus.burst_bits]
    taken = align.burst_decisions(decisions, codes.latency, len(sent))
    received, missing = align.burst_stream(taken, sent)
    compared, errors = bits.compare(received, sent, 0, 127)
    figures.update(prbs_bits=compared, prbs_errors=errors, missing_decisions=missing)

    # EYE AND SAMPLING INSTANTS
    differential = data["v(outp)"] - data["v(outn)"]
    latency, opening_eye, centres = eye_centres(t, differential, stimulus)
    figures.update(data_latency_ps=latency * 1e12, eye_height_mv=opening_eye.height * 1e3,
                   eye_width_ui=opening_eye.width)
    offsets = align.sampler_offsets(taken, centres, tsample)
    figures["sampler_even_offset_ps"] = offsets["even"] * 1e12
    figures["sampler_odd_offset_ps"] = offsets["odd"] * 1e12
    figures["placement_ps"] = max(abs(offsets["even"]), abs(offsets["odd"])) * 1e12

    # CLOCK AND CAPTURE
    present = [d for d in taken if d is not None]
    if not present:
        raise LaneError("no sampler decision lands in the burst")
    start, stop = present[0].time, present[-1].time + UI
    high, low = [], []
    for clock in ("v(clk)", "v(clkb)"):
        widths = align.pulse_widths(t, data[clock], vdd / 2, start, stop)
        high.append(widths[0])
        low.append(widths[1])
    figures["clk_high_ps"] = high[0] * 1e12
    figures["clk_low_ps"] = low[0] * 1e12
    figures["clkb_high_ps"] = high[1] * 1e12
    figures["clkb_low_ps"] = low[1] * 1e12
    figures["duty_error_ps"] = align.duty_error(zip(high, low)) * 1e12
    slack = min(align.capture_slack(t, data[f"v(q_{sampler})"], [d for d in present if d.sampler == sampler],
                                    vdd / 2, setup)
                for sampler in ("even", "odd"))
    figures["capture_slack_ps"] = slack * 1e12

    # ENERGY
    first = stimulus.launch(stimulus.burst_start)
    window = (first + latency - UI / 2, first + latency + (len(sent) - 0.5) * UI)
    parts = {}
    for supply in SUPPLIES:
        parts[supply] = energy.energy(t, -data[f"i(V{supply})"], np.full(t.size, vdd), *window)
        figures[f"energy_{supply}_pj"] = parts[supply] * 1e12
    dq = sum(parts[supply] for supply in DQ_SUPPLIES)
    strobe = sum(parts[supply] for supply in SHARED_SUPPLIES)
    figures["energy_pj_per_bit"] = energy.per_bit(dq, strobe, len(sent)) * 1e12
    return figures, stimulus, (t, differential)
