from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq


class BudgetError(ValueError):
    pass


GROUND = "ac"                     # the load supply, an AC ground for differential signals
HALF_POWER_DB = -10 * np.log10(2)

# REFERENCE NETWORK
LD1_FACTOR = 0.80                 # times Rd^2 Cd
LS1_FACTOR = 0.86
LD2_FACTOR = 1.50
REFERENCE_RATIO = 3.0             # Cg/Cd of the reference network

# BUILT LOAD
RD = 195.0
CD_DESIGN = 35.1e-15
Q = 10.0
Q_FREQUENCY = 4e9
COIL_CAP_PER_HENRY = 10e-15 / 1e-9
WIRE = 0.15e-15
PAIR_DRAIN = 23.4e-15             # pair drain with its gates at AC ground, rx_front note
OUTPUT_BUILT = 91.2e-15           # Cg at tt with coil and wire, rx_front note

CORNERS = {"tt": 1.0, "ss": 1.15, "ff": 0.85}   # rscale = lscale = cscale
SWEEP = (0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15)

# FREQUENCY GRID
F_LOW = 1e7
F_HIGH = 2e11
POINTS = 4000


def checked(name, number, zero=False):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} is not a number: {number!r}") from None
    if not np.isfinite(number):
        raise BudgetError(f"{name} is not finite: {number!r}")
    if number < 0 or (number == 0 and not zero):
        raise BudgetError(f"{name} must be {'at least' if zero else 'above'} zero, not {number:.6g}")
    return number


# IDEAL PI NETWORK

def pi_transimpedance(frequency, rd, cd, cg, ld1, ls1, ld2):
    """Output voltage over drain current (Ohm) of the pi network with Rd1 = Rd2 = rd.

    Nodal equations at the drain (d) and output (o), with Ls1 between them:
        (Yd + Ys) Vd - Ys Vo = I
        -Ys Vd + (Yo + Ys) Vo = 0
    so Vo / I = Ys / (Yd Yo + Ys (Yd + Yo)) = 1 / (Yd + Yo + s Ls1 Yd Yo),
    which stays finite at DC and with Ls1 shorted.
    """
    rd = checked("Rd", rd)
    cd, cg = checked("Cd", cd), checked("Cg", cg)
    ld1, ls1, ld2 = checked("Ld1", ld1, zero=True), checked("Ls1", ls1, zero=True), checked("Ld2", ld2, zero=True)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    drain = s * cd + 1 / (rd + s * ld1)
    output = s * cg + 1 / (rd + s * ld2)
    return 1 / (drain + output + s * ls1 * drain * output)


def reference_coils(rd, cd):
    scale = rd ** 2 * cd
    return LD1_FACTOR * scale, LS1_FACTOR * scale, LD2_FACTOR * scale


# NETWORK OF ELEMENTS

@dataclass(frozen=True)
class Element:
    name: str
    a: str
    b: str
    value: float

    @property
    def kind(self):
        return self.name[:1].upper()


def nodal(elements, frequency, source="drain", sense="out"):
    """V(sense) / I(source) in Ohm by modified nodal analysis.

    Every coil adds its branch current as an unknown, with Va - Vb - s L I = 0,
    so a coil of 0 H is an exact short.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    for element in elements:
        if element.kind not in ("R", "L", "C"):
            raise BudgetError(f"{element.name} is not a resistor, coil or capacitor")
        checked(element.name, element.value, zero=element.kind != "R")
    nodes = sorted({node for element in elements for node in (element.a, element.b)} - {GROUND})
    if source not in nodes or sense not in nodes:
        raise BudgetError(f"{source} or {sense} is not a node of the network")
    index = {node: k for k, node in enumerate(nodes)}
    coils = [element for element in elements if element.kind == "L"]
    size = len(nodes) + len(coils)
    s = 2j * np.pi * frequency
    matrix = np.zeros((frequency.size, size, size), dtype=complex)

    def stamp(a, b, admittance):
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if row in index and column in index:
                matrix[:, index[row], index[column]] += sign * admittance

    for element in elements:
        if element.kind == "R":
            stamp(element.a, element.b, 1 / element.value)
        elif element.kind == "C":
            stamp(element.a, element.b, s * element.value)
    for k, coil in enumerate(coils):
        branch = len(nodes) + k
        for node, sign in ((coil.a, 1), (coil.b, -1)):
            if node in index:
                matrix[:, index[node], branch] += sign
                matrix[:, branch, index[node]] += sign
        matrix[:, branch, branch] = -s * coil.value

    current = np.zeros((frequency.size, size, 1), dtype=complex)
    current[:, index[source], 0] = 1
    try:
        voltage = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        raise BudgetError("the network has a node with no DC path") from None
    return voltage[:, index[sense], 0]


def shorted(elements):
    return [replace(element, value=0.0) if element.kind == "L" else element for element in elements]


def ideal_elements(rd, cd, cg, ld1, ls1, ld2):
    return [Element("Rd1", GROUND, "shunt1", rd), Element("Ld1", "shunt1", "drain", ld1),
            Element("Cd", "drain", GROUND, cd),
            Element("Ls1", "drain", "out", ls1),
            Element("Ld2", "out", "shunt2", ld2), Element("Rd2", "shunt2", GROUND, rd),
            Element("Cg", "out", GROUND, cg)]


# BUILT LOAD

def q_resistor(inductance):
    return 2 * np.pi * Q_FREQUENCY * inductance / Q


def coil_capacitance(inductance):
    # half of each coil's own capacitance at each end
    return COIL_CAP_PER_HENRY * inductance / 2


BUILT_COILS = {"Ld1": 1.0667e-9, "Ls1": 1.1467e-9, "Ld2": 2.0e-9}   # Rd^2 Cd = 1.333 nH times the factors


def drain_device():
    # the pair's drain and the drain wire of rx_preamp
    return PAIR_DRAIN + WIRE


def drain_total(scale):
    return drain_device() + scale * (coil_capacitance(BUILT_COILS["Ld1"]) + coil_capacitance(BUILT_COILS["Ls1"]))


def output_passive(scale):
    return scale * (coil_capacitance(BUILT_COILS["Ld2"]) + coil_capacitance(BUILT_COILS["Ls1"])) + WIRE


def device_cg(ratio, scale=1.0):
    """Device capacitance at the output that gives Cg/Cd = ratio at the corner's scale."""
    ratio = checked("Cg/Cd", ratio)
    device = ratio * drain_total(scale) - output_passive(scale)
    if device <= 0:
        raise BudgetError(f"Cg/Cd = {ratio:.3g} is below what the coils and wire alone put on the output")
    return device


def built_elements(scale, cg_device):
    """One side of rx_pipeak with its passives at scale, and the device capacitance unscaled."""
    scale = checked("scale", scale)
    ld1, ls1, ld2 = BUILT_COILS["Ld1"], BUILT_COILS["Ls1"], BUILT_COILS["Ld2"]
    return [
        # DRAIN SHUNT
        Element("Rd1", GROUND, "shunt1", RD * scale),
        Element("Rq1", "shunt1", "coil1", q_resistor(ld1) * scale),
        Element("Ld1", "coil1", "drain", ld1 * scale),
        Element("Ccoil1_far", "coil1", GROUND, coil_capacitance(ld1) * scale),
        Element("Ccoil1_near", "drain", GROUND, coil_capacitance(ld1) * scale),
        # SERIES
        Element("Ls1", "drain", "series", ls1 * scale),
        Element("Rqs", "series", "out", q_resistor(ls1) * scale),
        Element("Ccoils_near", "drain", GROUND, coil_capacitance(ls1) * scale),
        Element("Ccoils_far", "series", GROUND, coil_capacitance(ls1) * scale),
        # OUTPUT SHUNT
        Element("Ld2", "out", "coil2", ld2 * scale),
        Element("Rq2", "coil2", "shunt2", q_resistor(ld2) * scale),
        Element("Rd2", "shunt2", GROUND, RD * scale),
        Element("Ccoil2_near", "out", GROUND, coil_capacitance(ld2) * scale),
        Element("Ccoil2_far", "coil2", GROUND, coil_capacitance(ld2) * scale),
        # WIRE LOADS
        *[Element(f"Cwire_{node}", node, GROUND, WIRE)
          for node in ("shunt1", "coil1", "series", "coil2", "shunt2", "out")],
        # DEVICES
        Element("Cd_device", "drain", GROUND, drain_device()),
        Element("Cg_device", "out", GROUND, cg_device),
    ]


def built_ratio():
    return OUTPUT_BUILT / drain_total(1.0)


# MEASUREMENT

@dataclass(frozen=True)
class Shape:
    bandwidth: float              # Hz, first -3 dB crossing
    peak_db: float                # highest gain over DC
    dip_db: float | None          # deepest local minimum over DC


def measure(response, f_low=F_LOW, f_high=F_HIGH, points=POINTS):
    """Bandwidth, peaking and mid-band dip of a transfer function given as a callable of Hz."""
    dc = abs(complex(response(np.array([0.0]))[0]))
    if not np.isfinite(dc) or dc == 0:
        raise BudgetError(f"the DC gain is {dc!r}")
    frequency = np.geomspace(f_low, f_high, points)
    gain = np.abs(response(frequency)) / dc
    if not np.all(np.isfinite(gain)):
        raise BudgetError("the response is not finite over the grid")
    gain_db = 20 * np.log10(gain)
    below = np.flatnonzero(gain_db < HALF_POWER_DB)
    if below.size == 0 or below[0] == 0:
        raise BudgetError(f"no -3 dB crossing between {f_low:.3g} and {f_high:.3g} Hz")

    first = below[0]
    crossing = lambda log_f: 20 * np.log10(abs(response(np.array([10 ** log_f]))[0]) / dc) - HALF_POWER_DB
    bandwidth = 10 ** brentq(crossing, np.log10(frequency[first - 1]), np.log10(frequency[first]), xtol=1e-9)

    # Minima are taken over the whole grid, so a dip that has pulled the first
    # crossing down onto itself is still reported.
    inner = np.flatnonzero((gain_db[1:-1] < gain_db[:-2]) & (gain_db[1:-1] <= gain_db[2:])) + 1
    dip = float(gain_db[inner].min()) if inner.size else None
    return Shape(bandwidth, float(gain_db.max()), dip)


def rc_response(resistance, capacitance):
    resistance, capacitance = checked("R", resistance), checked("C", capacitance)
    return lambda frequency: resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def network_response(elements):
    return lambda frequency: nodal(elements, frequency)


def ideal_pi(rd=RD, cd=CD_DESIGN, ratio=REFERENCE_RATIO, coils=None, short=False):
    """The reference network as a callable of Hz; coils = (Ld1, Ls1, Ld2) overrides the factors."""
    ld1, ls1, ld2 = reference_coils(rd, cd) if coils is None else coils
    if short:
        ld1 = ls1 = ld2 = 0.0
    cg = ratio * cd
    return lambda frequency: pi_transimpedance(frequency, rd, cd, cg, ld1, ls1, ld2)


# SWEEP

@dataclass(frozen=True)
class Point:
    corner: str
    ratio_tt: float               # Cg/Cd at tt for the same device capacitance
    ratio: float                  # Cg/Cd at the corner, coil capacitance scaled
    peaked: Shape
    flat: Shape

    @property
    def enhancement(self):
        return self.peaked.bandwidth / self.flat.bandwidth


def built_point(corner, cg_device):
    scale = CORNERS[corner]
    elements = built_elements(scale, cg_device)
    return Point(corner,
                 (cg_device + output_passive(1.0)) / drain_total(1.0),
                 (cg_device + output_passive(scale)) / drain_total(scale),
                 measure(network_response(elements)),
                 measure(network_response(shorted(elements))))


def sweep(design_ratio=None, steps=SWEEP, corners=CORNERS):
    design_ratio = built_ratio() if design_ratio is None else design_ratio
    return [built_point(corner, device_cg(design_ratio * step)) for corner in corners for step in steps]


def ratio_limit(corner, limit=2.0, design_ratio=None):
    """Cg/Cd at tt above the design value where the corner's ratio falls to limit."""
    design_ratio = built_ratio() if design_ratio is None else design_ratio
    margin = lambda ratio: built_point(corner, device_cg(ratio)).enhancement - limit
    if margin(design_ratio) <= 0:
        return design_ratio
    if margin(3 * design_ratio) > 0:
        raise BudgetError(f"{corner} stays above a ratio of {limit} up to three times Cg/Cd = {design_ratio:.3g}")
    return brentq(margin, design_ratio, 3 * design_ratio, xtol=1e-3)


def worst_ratio(points):
    if not points:
        raise BudgetError("no sweep points")
    return min(points, key=lambda point: point.enhancement)


def deepest_dip(points):
    """The point with the lowest mid-band dip, None when no point has one."""
    dipped = [point for point in points if point.peaked.dip_db is not None]
    return min(dipped, key=lambda point: point.peaked.dip_db) if dipped else None
