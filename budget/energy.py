from dataclasses import dataclass

from budget.pipeak import BudgetError, checked
from lyspod.energy import STROBE_SHARE, per_bit
from lyspod.lane import BURST_BITS, DQ_SUPPLIES, SHARED_SUPPLIES, SUPPLIES, UI

VDD = 0.70
BITS = BURST_BITS
WINDOW = BITS * UI
STROBE_CYCLES = WINDOW * 4e9

# SIGNALLING
DRIVER = 48.0
ODT = 60.0
TRACE = 2 * 10.54                 # DC resistance of the 2 mm interposer line, channel model
LOW = DRIVER + TRACE + ODT
LINE_CAP = 2 * 0.21e-12           # 17.5 fF a section over 2 mm, ground and both neighbours
PADS = 2 * 150e-15
PRBS_LOWS = 63 / 127              # a zero is a low pad, PRBS7 has 63 in its period
PRBS_RISES = 32 / 127             # 64 runs a period, so 32 rising edges

# DEVICE CAPACITANCE
GATE_FIN = 75e-15 / 1196          # rx_front dummy gate, 75 fF for 1196 fins at 0.525 V
DRAIN_FIN = 23.4e-15 / 1750       # rx_front note, 23.4 fF on the 1750-fin pair drain
WIRE = 0.15e-15
M7 = 0.15e-15                     # per um, minimum width

# PREAMPLIFIER
TAIL = 1.25e-3                    # each of two tails, 25 times the 50 uA reference
IREF = 50e-6                      # drawn from vdd_rx by the lane's reference source

# VREF LADDER
LADDER = 0.5 + 127 * 13.2 + 1107.6 + 10.3   # top, string, bottom leg and enable switch at tt

# STROBE RECEIVER
# The CML loads are 2.2 kOhm and its common mode is 0.5 V, so the tail carries 2 x 0.2 V / 2.2 kOhm.
CML_TAIL = 2 * (VDD - 0.5) / 2200
CONVERTER_TAIL = CML_TAIL * 6 / 8  # same current a fin as the CML tail (6 against 8 fins)

MEASURED_RUN = "sign-off run of commit f5e22c9, lane bench at tt, schematic, 128 PRBS7 bits"
MEASURED = {                      # pJ over the PRBS window
    "vdd_tx": 1.417,
    "vdd_rx": 64.39,
    "vdd_stb": 77.85,
    "vdd_ref": 2.805,
    "vdd_dum": 0.3047,
    "vdd_agg": 65.14,
    "vdd_bench": 0.166,
}
MEASURED_PER_BIT = 0.5929
LIMIT = 1.0
STRETCH = 0.7


def termination(vdd, resistance, duration, low_fraction=1.0):
    """Energy (J) a POD line draws through its termination while it is low for low_fraction of duration."""
    vdd, resistance, duration = checked("VDD", vdd), checked("resistance", resistance), checked("duration", duration)
    low_fraction = checked("low fraction", low_fraction, zero=True)
    if low_fraction > 1:
        raise BudgetError(f"low fraction {low_fraction:.6g} is above 1")
    return vdd ** 2 / resistance * duration * low_fraction


def line_charge(vdd, capacitance, swing, rises, odt=ODT, pull=DRIVER + TRACE):
    """Energy (J) that the line's edges cost above the DC termination figure.

    A rise charges the line through the termination, C x swing from the supply.
    During the fall the termination current builds up only as the line falls,
    which gives back pull / (odt + pull) of it, so odt / (odt + pull) remains.
    """
    vdd, capacitance, swing = checked("VDD", vdd), checked("capacitance", capacitance), checked("swing", swing)
    rises = checked("rising edges", rises, zero=True)
    odt, pull = checked("ODT", odt), checked("pull-down", pull)
    return vdd * capacitance * swing * odt / (odt + pull) * rises


def switching(capacitance, vdd, cycles):
    """C V^2 for each full cycle of a node (J)."""
    return checked("capacitance", capacitance, zero=True) * checked("VDD", vdd) ** 2 \
        * checked("cycles", cycles, zero=True)


def static(current, vdd, duration):
    return checked("current", current, zero=True) * checked("VDD", vdd) * checked("duration", duration)


def series(first, second):
    return first * second / (first + second)


def line_swing(vdd=VDD):
    # low level at the driver end and at the termination end, averaged along the line
    near = vdd * DRIVER / LOW
    far = vdd * (DRIVER + TRACE) / LOW
    return vdd - (near + far) / 2


@dataclass(frozen=True)
class Block:
    name: str
    supply: str
    joules: float
    basis: str = ""


def blocks(vdd=VDD):
    window = WINDOW
    cycles = STROBE_CYCLES
    rises = BITS * PRBS_RISES
    line = LINE_CAP + PADS
    swing = line_swing(vdd)
    fF = 1e15

    # SAMPLERS
    latch_output = 7 * DRAIN_FIN + 8 * GATE_FIN + WIRE     # latch, load and precharge drains, latch and SR gates
    integrating = 11 * DRAIN_FIN + WIRE                    # pair, latch source, trim pair and equaliser
    decision = 2 * latch_output + 2 * integrating + 2e-15  # SR latch and flip-flop input, about 2 fF
    flop_clock = 2e-15                                     # kit flip-flop clock pin and internal nodes a cycle
    trim_ladders = 4 * VDD / 2 / 100e3                     # two R-2R ladders a sampler, 100 kOhm each at mid code

    # DELAY LINE AND CLOCK SPLIT
    stage = 4 * GATE_FIN + 4 * DRAIN_FIN + WIRE
    fine_off = series(0.39e-15, WIRE)                       # an off switch leaves the plate wire in series
    coarse_off = series(1.25e-15, WIRE)
    trained_loads = 9 * 1.25e-15 + 3 * 0.39e-15            # code 39 at tt: nine coarse and three fine units
    delay_line = 55 * stage + trained_loads + 49 * fine_off + 43 * coarse_off
    dummy_lines = 7 * 2 * (stage + fine_off + coarse_off)   # the first two cells of each, loads off
    split_phase = 13 * GATE_FIN + 13 * DRAIN_FIN + WIRE     # ta or ca into the 13-fin output stage
    split_output = 17 * GATE_FIN + 13 * DRAIN_FIN + WIRE    # sampler tail and precharge, flip-flop clock
    clock_split = 2 * split_phase + 2 * split_output

    # SERIALISER
    clock_4g = 3.4e-15            # ck4 buffer into three latches and the output mux, 14 fins a phase
    clock_2g = 6.5e-15            # ck2 and qc2 buffers with the qc2 latches, 16 fins a phase
    clock_1g = 5.8e-15            # qc1 buffer with its latches into four latches and four muxes
    serialiser = switching(clock_4g, vdd, cycles) + switching(clock_2g, vdd, cycles / 2) \
        + switching(clock_1g, vdd, cycles / 4)

    # DRIVER
    leg_gate = 189 * GATE_FIN + 36 * DRAIN_FIN + WIRE      # node g into the data switches
    nand = 36 * GATE_FIN + 20 * DRAIN_FIN + WIRE
    inverter = 14 * GATE_FIN + 5 * DRAIN_FIN + WIRE
    mux_output = 25 * GATE_FIN + 8 * DRAIN_FIN + WIRE      # last mux into five segment inputs
    predriver = 5 * (leg_gate + nand + inverter) + mux_output

    # STROBE PATH
    repeater = 27.5 * M7 + 34 * GATE_FIN + 34 * DRAIN_FIN + WIRE
    spine_rest = 7e-15            # gate, converter outputs and the eight tap inputs
    spine = 16 * repeater + spine_rest

    edges = f"{line * 1e12:.2f} pF, {swing:.2f} V"
    return [
        Block("DQ termination, low bits", "vdd_rx", termination(vdd, LOW, window, PRBS_LOWS),
              f"{LOW:.1f} Ohm, {PRBS_LOWS:.3f} of the bits"),
        Block("DQ line and pad edges", "vdd_rx", line_charge(vdd, line, swing, rises),
              f"{edges}, {rises:.1f} rises"),
        Block("preamplifier tails and reference", "vdd_rx", static(2 * TAIL + IREF, vdd, window),
              f"{(2 * TAIL + IREF) * 1e3:.2f} mA"),
        Block("samplers, SR latches, capture flops", "vdd_rx",
              switching(decision, vdd, BITS) + switching(2 * flop_clock, vdd, cycles),
              f"{decision * fF:.1f} fF x {BITS} decisions, {2 * flop_clock * fF:.0f} fF x {cycles:.0f}"),
        Block("sampler trim ladders", "vdd_rx", static(trim_ladders, vdd, window), f"{trim_ladders * 1e6:.0f} uA"),
        Block("own delay line at code 39", "vdd_rx", switching(delay_line, vdd, cycles),
              f"{delay_line * fF:.1f} fF x {cycles:.0f}"),
        Block("clock split", "vdd_rx", switching(clock_split, vdd, cycles), f"{clock_split * fF:.1f} fF x {cycles:.0f}"),
        Block("Vref selector", "vdd_rx", 0.0, "no DC path"),
        Block("serialiser clocks", "vdd_tx", serialiser,
              f"{clock_4g * fF:.1f}, {clock_2g * fF:.1f}, {clock_1g * fF:.1f} fF at 4, 2, 1 GHz"),
        Block("driver pre-drivers", "vdd_tx", switching(predriver, vdd, rises), f"{predriver * fF:.1f} fF x {rises:.1f}"),
        # one strobe leg is always low
        Block("strobe termination", "vdd_stb", termination(vdd, LOW, window), f"{LOW:.1f} Ohm, one leg low"),
        Block("strobe line and pad edges", "vdd_stb", line_charge(vdd, line, swing, 2 * cycles),
              f"{edges}, {2 * cycles:.0f} rises"),
        Block("strobe receiver", "vdd_stb", static(CML_TAIL + CONVERTER_TAIL, vdd, window),
              f"{(CML_TAIL + CONVERTER_TAIL) * 1e3:.2f} mA"),
        Block("strobe gate and spine", "vdd_stb", switching(spine, vdd, cycles), f"{spine * fF:.0f} fF x {cycles:.0f}"),
        Block("Vref ladder", "vdd_ref", termination(vdd, LADDER, window), f"{LADDER:.0f} Ohm"),
        Block("seven other delay lines", "vdd_dum", switching(dummy_lines, vdd, cycles),
              f"{dummy_lines * fF:.1f} fF x {cycles:.0f}"),
        Block("aggressor terminations and edges", "vdd_agg",
              2 * (termination(vdd, LOW, window, PRBS_LOWS) + line_charge(vdd, line, swing, rises)),
              "two lines as the DQ"),
    ]


def by_supply(parts):
    totals = {supply: 0.0 for supply in SUPPLIES}
    for block in parts:
        if block.supply not in totals:
            raise BudgetError(f"{block.name} is on {block.supply}, which the lane has no source for")
        totals[block.supply] += checked(block.name, block.joules, zero=True)
    return totals


def lane_per_bit(supplies, bits=BITS):
    """The lane's rule: the DQ supplies plus one eighth of the shared ones, over the bits (J)."""
    for supply in DQ_SUPPLIES + SHARED_SUPPLIES:
        if supply not in supplies:
            raise BudgetError(f"no energy for {supply}")
    dq = sum(supplies[supply] for supply in DQ_SUPPLIES)
    shared = sum(supplies[supply] for supply in SHARED_SUPPLIES)
    return per_bit(dq, shared, bits)


def share(supply):
    """Part of a supply's energy that the lane counts against the DQ."""
    if supply in DQ_SUPPLIES:
        return 1.0
    if supply in SHARED_SUPPLIES:
        return STROBE_SHARE
    return 0.0


def counted(supply):
    if supply in DQ_SUPPLIES:
        return "DQ"
    if supply in SHARED_SUPPLIES:
        return "one eighth"
    return "not counted"


def termination_per_bit(resistance, vdd=VDD):
    return termination(vdd, resistance, UI, PRBS_LOWS)
