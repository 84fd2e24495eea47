import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
WORD = 1e-9
COMPARE_FROM = 24                 # lead-in: serialiser and channel fill, strobe preamble
COMPARE_BITS = 128

BENCH_CELLS = ["INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"]

SUPPLIES = {
    "vdd_tx": "serialiser and driver",
    "vdd_rx": "termination, preamplifier, Vref, samplers, own delay line and clock split",
    "vdd_stb": "strobe terminations, strobe receiver, gate and spine",
    "vdd_dum": "the seven other delay lines",
    "vdd_agg": "aggressor terminations",
    "vdd_bench": "bench buffers and clocks",
}
DQ_SUPPLIES = ("vdd_tx", "vdd_rx")
STROBE_SUPPLIES = ("vdd_stb",)


class LaneError(RuntimeError):
    pass


@dataclass
class Timing:
    first_edge: float = 0.5e-9       # first ck1 rising edge
    strobe_start: float = 1.5e-9     # first DQS_t rising edge
    preamble: float = 2 * 250e-12
    gate_open: float = 1.25e-9       # inside the static preamble
    edge: float = 20e-12
    tail: float = 1.2e-9
    aggressor_lag: float = 100e-12  # near the serialiser and driver latency
    iref: str = "20u"
    step: float = 1e-12


@dataclass
class Codes:
    zqpd: int
    zqpu: int
    vref: int
    delay: int
    trim: int = 16


@dataclass
class Stimulus:
    cycles: list                      # 8 bits a 1 GHz cycle, d0 first
    aggressor_a: list
    aggressor_b: list
    timing: Timing = field(default_factory=Timing)

    @property
    def serial(self):
        return [bit for cycle in self.cycles for bit in cycle]

    def launch(self, index):
        # nominal launch of serial bit `index`: its word's ck1 edge plus its slot
        return self.timing.first_edge + (index // 8) * WORD + (index % 8) * UI

    @property
    def stop(self):
        return self.timing.first_edge + len(self.cycles) * WORD + self.timing.tail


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


def bits_of(code, width):
    if not 0 <= code < (1 << width):
        raise LaneError(f"code {code} does not fit {width} bits")
    return [(code >> k) & 1 for k in range(width)]


def pwl_bits(name, node, bits, start, ui, high, edge):
    points = [(0.0, high if bits[0] else 0.0)]
    level = bits[0]
    for index, bit in enumerate(bits[1:], start=1):
        if bit != level:
            t = start + index * ui
            points.append((t, high if level else 0.0))
            points.append((t + edge, high if bit else 0.0))
            level = bit
    body = " ".join(f"{t:.4e} {v}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def strobe_control(timing, stop):
    # DQS_t pulled low (control high) from the preamble on; DQS_c released,
    # then both toggle at 4 GHz, each low for half a period
    period = 2 * UI
    start = timing.strobe_start - timing.preamble
    t_points = [(0.0, 0.0), (start, 0.0), (start + timing.edge, 1.0)]
    c_points = [(0.0, 0.0)]
    t = timing.strobe_start
    while t + period <= stop:
        t_points += [(t, 1.0), (t + timing.edge, 0.0), (t + UI, 0.0), (t + UI + timing.edge, 1.0)]
        c_points += [(t, 0.0), (t + timing.edge, 1.0), (t + UI, 1.0), (t + UI + timing.edge, 0.0)]
        t += period
    fmt = lambda points: " ".join(f"{a:.4e} {b}" for a, b in points)
    return fmt(t_points), fmt(c_points)


def operating_point(raw, vdd, slack=0.1):
    """Node voltages of an operating-point raw file, by net name.

    A node outside the rails by more than `slack` volts marks a false
    solution of the solver, and raises.
    """
    nodes = {name[2:-1]: float(values[0]) for name, values in raw.items()
             if name.startswith("v(") and name.endswith(")")}
    if not nodes:
        raise LaneError("the operating point holds no node voltages")
    outside = {net: value for net, value in nodes.items() if not -slack <= value <= vdd + slack}
    if outside:
        worst = max(outside, key=lambda net: abs(outside[net]))
        raise LaneError(f"false operating point: {len(outside)} nodes outside the rails, "
                        f"{worst} at {outside[worst]:.4g} V")
    return nodes


def run_ngspice(deck_path, folder, t_stop, timeout):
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


OPERATING_POINT_OPTIONS = ("klu=0 rshunt=1e12", "klu", "klu rshunt=1e12")


def lane_deck(header, netlist, bench_netlist, stimulus, codes, delay_selects, tx_lines, probe_selects=None,
              initial=None, op_options=OPERATING_POINT_OPTIONS[0]):
    """The transistor lane: TX, channel with aggressors, strobe path and receiver.

    delay_selects(code) maps a delay code to the dly_line select ports. With
    probe_selects, a second line at t7 (code 127) is added whose output is
    saved, for the delay characterisation run.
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

    # SUPPLIES
    lines += [f"V{name} {name} 0 {{vdd}}" for name in SUPPLIES]
    tie_tx = lambda bit: "vdd_tx" if bit else "0"
    tie_rx = lambda bit: "vdd_rx" if bit else "0"
    tie_stb = lambda bit: "vdd_stb" if bit else "0"

    # TRANSMIT
    lines += bench_lines(tx_lines)
    # Nets between bench cells carry the same wire load as the IP's nets. Without
    # it the bare node inside a clock driver stopped the ff_cold run (timestep
    # too small).
    bench_nets = [f"tx_ck{k}_mid" for k in (1, 2, 4)] + ["ck1", "ck2", "ck4", "gate"] + [f"d{k}" for k in range(8)]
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
    for name, bits in (("agga", stimulus.aggressor_a), ("aggb", stimulus.aggressor_b)):
        control = [1 - bit for bit in bits]
        lines.append(pwl_bits(f"V{name}", f"{name}_ctl", control, timing.first_edge + timing.aggressor_lag,
                              UI, 1.0, timing.edge))
        lines.append(instance(f"{name}_src", level["pod_source"], "pod_source",
                              {"ctl": f"{name}_ctl", "pad": f"{name}_tx", "vss": "0"}))
        lines.append(instance(f"{name}_term", level["pod_term"], "pod_term",
                              {"pad": f"{name}_rx", "vterm": "vdd_agg"}))

    # STROBE
    t_points, c_points = strobe_control(timing, stimulus.stop)
    lines.append(f"Vdqst_ctl dqst_ctl 0 pwl({t_points})")
    lines.append(f"Vdqsc_ctl dqsc_ctl 0 pwl({c_points})")
    zqpu_n = [1 - bit for bit in bits_of(codes.zqpu, 6)]
    for leg in ("dqst", "dqsc"):
        lines.append(instance(f"{leg}_src", level["pod_source"], "pod_source",
                              {"ctl": f"{leg}_ctl", "pad": f"{leg}_tx", "vss": "0"}))
        lines.append(instance(f"{leg}_channel", level["interposer1"], "interposer1",
                              {"in": f"{leg}_tx", "out": f"{leg}_rx", "gnd": "0"}))
        lines.append(f"Cpad_{leg}_tx {leg}_tx 0 {{150f*cscale}}")
        lines.append(f"Cpad_{leg}_rx {leg}_rx 0 {{150f*cscale}}")
        lines.append(instance(f"{leg}_odt", level["odt_pu"], "odt_pu",
                              {"en_n": "0", **{f"zq_n{k}": tie_stb(zqpu_n[k]) for k in range(6)},
                               "pad": f"{leg}_rx", "vdd": "vdd_stb", "vss": "0"}))
    lines.append(instance("dqsrx", leaf("dqs_rx"), "dqs_rx",
                          {"dqsp": "dqst_rx", "dqsn": "dqsc_rx", "en": "vdd_stb", "ck": "dqs_ck",
                           "vdd": "vdd_stb", "vss": "0"}))
    lines.append(f"Vgate_src gate_src 0 pwl(0 0 {timing.gate_open:.4e} 0 {timing.gate_open + timing.edge:.4e} {{vdd}})")
    lines.append("Xgate_buf 0 vdd_bench gate_src gate bench_BUFx2_ASAP7_75t_L")
    lines.append(instance("gate", leaf("dqs_gate"), "dqs_gate",
                          {"ck": "dqs_ck", "gate": "gate", "ckg": "dqs_ckg", "vdd": "vdd_stb", "vss": "0"}))
    lines.append(instance("spine", level["spine"], "spine",
                          {"a": "dqs_ckg", **{f"t{k}": f"tap{k}" for k in range(8)},
                           "vdd": "vdd_stb", "vss": "0"}))
    # The seven other lines load the spine through their input stages, so each
    # is simulated as its first two cells, loads off; the rest of a line never
    # reaches the spine.
    for k in range(7):
        for stage, (a, y) in enumerate(((f"tap{k}", f"dummy_mid{k}"), (f"dummy_mid{k}", f"dummy_out{k}"))):
            lines.append(instance(f"dummy{k}_{stage}", leaf("dly_cell"), "dly_cell",
                                  {"a": a, "y": y, "fine": "0", "coarse": "0", "vdd": "vdd_dum", "vss": "0"}))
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
    lines.append(instance("odt", level["odt_pu"], "odt_pu",
                          {"en_n": "0", **{f"zq_n{k}": tie_rx(zqpu_n[k]) for k in range(6)},
                           "pad": "pad_rx", "vdd": "vdd_rx", "vss": "0"}))
    lines.append(instance("ladder", leaf("vref_ladder"), "vref_ladder",
                          {"en": "vdd_rx", **{f"tap{k}": f"vtap{k}" for k in range(128)},
                           "vdd": "vdd_rx", "vss": "0"}))
    vref_bits = bits_of(codes.vref, 7)
    lines.append(instance("vmux", leaf("vref_mux"), "vref_mux",
                          {**{f"tap{k}": f"vtap{k}" for k in range(128)},
                           **{f"code{k}": tie_rx(vref_bits[k]) for k in range(7)},
                           "vref": "vref", "vdd": "vdd_rx", "vss": "0"}))
    lines.append(f"Iref vdd_rx iref {timing.iref}")
    lines.append(instance("front", level["rx_front"], "rx_front",
                          {"pad": "pad_rx", "vref": "vref", "cal": "0", "en": "vdd_rx", "iref": "iref",
                           "outp": "outp", "outn": "outn", "vdd": "vdd_rx", "vss": "0"}))
    trim = bits_of(codes.trim, 5)
    for name, clock, capture in (("even", "clk", "clkb"), ("odd", "clkb", "clk")):
        lines.append(instance(f"samp_{name}", leaf("rx_sampler"), "rx_sampler",
                              {"inp": "outp", "inn": "outn", "clk": clock,
                               **{f"trim{k}": tie_rx(trim[k]) for k in range(5)},
                               "q": f"q_{name}", "qb": f"qb_{name}", "vdd": "vdd_rx", "vss": "0"}))
        lines.append(f"Xff_{name} 0 vdd_rx {capture} q_{name} qn_{name} DFFHQNx1_ASAP7_75t_L")

    # ANALYSIS
    saved = ["pad_rx", "outp", "outn", "clk", "clkb", "q_even", "q_odd", "qn_even", "qn_odd", "dqs_ck", "tap7"]
    if probe_selects is not None:
        saved += ["dly_out", "probe_out"]
    currents = [f"i(V{name})" for name in SUPPLIES]
    if initial is None:
        # Operating point alone. Under KLU the ff_cold point put a termination
        # leg's inner node at -6 kV, and the sparse solver failed the ss_cold
        # point unless every node had a 1 TOhm shunt, so the caller tries the
        # option sets in turn and checks the result. The transient starts
        # from this point.
        lines += [f".options {op_options}", ".control", "set filetype=ascii", "op", "write op.raw all",
                  ".endc", ".end"]
        return "\n".join(lines) + "\n", saved, currents
    driven = {line.split()[1] for line in lines if line[:1] in "Vv" and len(line.split()) > 2}
    lines += [f".ic v({net})={value:.6g}" for net, value in sorted(initial.items())
              if net not in driven and net != "0" and "%" not in net]
    lines.append(".options klu")
    lines.append(f".tran {timing.step:.3e} {stimulus.stop:.4e} uic")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("run")
    lines.append("wrdata lane.txt " + " ".join(f"v({net})" for net in saved) + " " + " ".join(currents))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", saved, currents
