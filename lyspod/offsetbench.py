import dataclasses
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lyspod import chardecks as decks
from lyspod import charmeasure as measure
from lyspod import lane, offsetcells, paramfile, slicesim
from lyspod.characterise import Characterisation
from lyspod.env import write_spiceinit
from lyspod.offsetcells import OffsetError

ROOT = Path(__file__).resolve().parent.parent
FRONT = ROOT / "spice" / "rx_front.sp"
DQ = slicesim.DQ

# SWEEPS AND SEARCHES
ZERO_SPAN = 0.05                # pad - Vref around the preamplifier's zero crossing (V)
ZERO_STEP = 0.5e-3
PAD_SPAN = 0.06                 # pad around each trained Vref (V)
PAD_STEP = 0.5e-3
SEARCH_SPAN = 0.2               # fallback bracket of every sampler search (V)
ZERO_BRACKET = 6e-3             # first bracket of a search at trim zero, about the pair's own shift
MISMATCH_BRACKET = 20e-3        # the same with every device mismatched, about 3 sigma
TRIM_BRACKET = 6e-3             # first bracket about the model's threshold at a trained trim
SEARCH_POINTS = 1
SEARCH_RESOLUTION = 0.8e-3      # bracket at the sampler input, 0.17 mV at the pad
DECISIONS = 2                   # the second decision, as the parameter file's trim table is taken
TABLE_CHECK = 1e-3              # nominal receiver against the parameter file
CAPTURE_BITS = 1024             # PRBS bits per DQ at each pad shift of the eye scan
SHIFT_SPAN = 0.2                # eye scan over +-SHIFT_SPAN of pad shift (V)
SHIFT_STEPS = 100
SCAN_ROW = re.compile(r"^eye_scan\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d+)$")


@dataclass
class Receiver:
    name: str                   # figure label
    dq: int                     # model DQ that trains it
    shifts: dict                # (cell, device) -> delvtrand (V)
    pre_offset: float = None    # measured, model convention (V)
    samp_offset: dict = field(default_factory=dict)
    codes: dict = field(default_factory=dict)
    vref: float = None          # transistor Vref at the trained code (V)
    common_mode: float = None
    thresholds: dict = field(default_factory=dict)     # at the sampler input (V)
    pad_thresholds: dict = field(default_factory=dict)
    centres: dict = field(default_factory=dict)
    eye: dict = field(default_factory=dict)            # pad shifts, lowest ones, highest zeros, threshold
    eye_heights: dict = field(default_factory=dict)
    model_thresholds: dict = field(default_factory=dict)
    residuals: dict = field(default_factory=dict)
    model_residuals: dict = field(default_factory=dict)

    @property
    def tag(self):
        return f"r{self.dq}_{self.name}"

    @property
    def cells(self):
        return offsetcells.receiver_names(self.tag)

    def sampler_shift(self, sampler, device):
        return self.shifts.get((f"rx_sampler_{sampler}", device), 0.0)

    def sampler_identity(self, sampler):
        cell = f"rx_sampler_{sampler}"
        return tuple(sorted((device, value) for (owner, device), value in self.shifts.items() if owner == cell))

    @property
    def residual(self):
        return offsetcells.worst_case(self.residuals)[1]


# PARAMETER FILE

class CornerModel:
    """The receiver items of the parameter file the logic trains on, from the run's own characterisation."""

    def __init__(self, path, corner):
        values, _ = paramfile.read(path, corner)
        self.path = Path(path)
        count = int(values["n_pre_dc"])
        self.dc_x = np.array([values[f"pre_dc_x_{i}"] for i in range(count)])
        self.dc_y = np.array([values[f"pre_dc_y_{i}"] for i in range(count)])
        count = int(values["n_trim"])
        self.trim_code = np.array([values[f"trim_code_{i}"] for i in range(count)])
        self.trim_shift = np.array([values[f"trim_shift_{i}"] for i in range(count)])
        self.taps = np.array([values[f"vref_tap_{k}"] for k in range(128)])
        self.pre_vref = values["pre_vref"]
        self.zero = offsetcells.model_input(self.dc_x, self.dc_y, 0.0)

    def shift(self, code):
        return float(np.interp(code, self.trim_code, self.trim_shift))


# NETLIST

def write_netlist(corner, folder, receivers):
    """The bench's copy of the cell netlist with every receiver's variants appended."""
    cells = Path(corner.netlist).read_text()
    front = FRONT.read_text()
    parts = [cells, "* RECEIVER VARIANTS WITH DELVTRAND"]
    parts += [offsetcells.receiver_variant(cells, front, receiver.tag, receiver.shifts) for receiver in receivers]
    path = Path(folder) / "cells_offset.spice"
    path.write_text("\n".join(parts) + "\n")
    return dataclasses.replace(corner, netlist=path)


def front_lines(blocks, label, cell, pad, vref, supply, outp, outn):
    lines = blocks.front(label, pad, vref, supply, outp, outn)
    words = lines[-1].split()
    if words[-1] != "rx_front":
        raise OffsetError(f"unexpected front instance {lines[-1]!r}")
    lines[-1] = " ".join(words[:-1] + [cell])
    return lines


# PREAMPLIFIER ZERO CROSSING

def zero_deck(corner, receivers, vref):
    """DC sweep of one pad against a fixed Vref into every receiver's front end.

    The samplers are left out of the DC decks. They load the outputs only through their trim
    networks, which are equal on both sides, and with their clock low their floating tails
    made the sweep six times as costly.
    """
    blocks = decks.Blocks(corner.netlist)
    lines = decks.head("lyspodslice offset: preamplifier zero crossings", corner.header, corner.netlist,
                       ("rx_front",))
    lines += ["Vvdd_rx vdd_rx 0 {vdd}", f"Vvref vref 0 {vref:.6f}", f"Vpad pad 0 {vref:.6f}"]
    saved = ["v(pad)"]
    for receiver in receivers:
        tag = receiver.tag
        lines += front_lines(blocks, f"f_{tag}", receiver.cells["rx_front"], "pad", "vref", "vdd_rx",
                             f"outp_{tag}", f"outn_{tag}")
        saved += [f"v(outp_{tag})", f"v(outn_{tag})"]
    lines += blocks.front("nominal", "pad", "vref", "vdd_rx", "outp_nominal", "outn_nominal")
    saved += ["v(outp_nominal)", "v(outn_nominal)"]
    low, high = vref - ZERO_SPAN, vref + ZERO_SPAN + ZERO_STEP / 2
    lines += [".options klu", ".control", "set filetype=ascii", f"dc vpad {low:.6f} {high:.6f} {ZERO_STEP:.6f}",
              "write zero.raw " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def preamp_offsets(work, receivers, model):
    """Each receiver's preamplifier offset in the model's convention, and the nominal checks.

    The model adds pre_offset to pad - Vref ahead of its DC transfer, so the offset that puts
    the model's zero crossing where the transistors cross is the model's own zero less the
    measured one.
    """
    work.runner.run("zero", zero_deck(work.corner, receivers, model.pre_vref))
    raw = work.runner.raw("zero", "zero.raw")
    x = raw["v(pad)"] - model.pre_vref

    def crossing_of(tag):
        return offsetcells.crossing(x, raw[f"v(outp_{tag})"] - raw[f"v(outn_{tag})"], 0.0)

    nominal = crossing_of("nominal")
    if abs(nominal - model.zero) > TABLE_CHECK:
        raise OffsetError(f"the nominal preamplifier crosses zero at {nominal * 1e3:.3f} mV, the parameter file's "
                          f"transfer at {model.zero * 1e3:.3f} mV, so {model.path} does not fit these cells")
    for receiver in receivers:
        receiver.pre_offset = model.zero - crossing_of(receiver.tag)
    middle = int(np.argmin(np.abs(x)))
    common_mode = 0.5 * float(raw["v(outp_nominal)"][middle] + raw["v(outn_nominal)"][middle])
    return nominal, common_mode


# SAMPLER THRESHOLDS

def sampler_thresholds(work, name, wanted):
    """Input-referred thresholds (V) of sampler copies from rounds of one transient deck each.

    wanted maps a key to (identity, cell, trim code, common mode, first guess, half bracket).
    Keys whose sampler has the same delvtrand (identity), code and common mode share one
    search. A search starts about the guess and falls back to +-SEARCH_SPAN.
    """
    half = work.corner.vdd / 2
    shared, copies, search_of = {}, {}, {}
    for key, (identity, cell, code, common_mode, guess, bracket) in wanted.items():
        same = (identity, code, round(common_mode, 5))
        if same not in shared:
            search = measure.Search(f"{name} {key}", guess - bracket, guess + bracket, SEARCH_POINTS,
                                    SEARCH_RESOLUTION, (-SEARCH_SPAN, SEARCH_SPAN))
            shared[same] = search
            copies[id(search)] = (cell, code, common_mode)
        search_of[key] = shared[same]

    def copy_of(search, probe):
        cell, code, common_mode = copies[id(search)]
        return {"kind": "sampler", "code": code, "first": probe, "second": probe, "cell": cell,
                "common_mode": common_mode}

    def read(search, wave, column, at):
        return int(np.interp(at, wave["time"], wave[column]) > half)

    work.run_searches(name, list(shared.values()), copy_of, DECISIONS, read)
    return {key: search.value for key, search in search_of.items()}


def sampler_offsets(work, receivers, model, common_mode, bracket=ZERO_BRACKET):
    """Each sampler's threshold shift at trim zero against the parameter file's trim table."""
    zero = work.blocks.trim_zero()
    base = model.shift(zero)
    wanted = {"nominal": ((), "rx_sampler", zero, common_mode, base, ZERO_BRACKET)}
    for receiver in receivers:
        for sampler in offsetcells.SAMPLERS:
            # a lower threshold on the inp side lowers the threshold by about as much
            pair = receiver.sampler_shift(sampler, "Ninp") - receiver.sampler_shift(sampler, "Ninn")
            wanted[(receiver.tag, sampler)] = (receiver.sampler_identity(sampler),
                                               receiver.cells[f"rx_sampler_{sampler}"], zero, common_mode,
                                               base - pair, bracket)
    found = sampler_thresholds(work, "trim_zero", wanted)
    if abs(found["nominal"] - base) > TABLE_CHECK:
        raise OffsetError(f"the nominal sampler's threshold at code {zero} is {found['nominal'] * 1e3:.3f} mV, "
                          f"the parameter file's {base * 1e3:.3f} mV, so {model.path} does not fit these cells")
    for receiver in receivers:
        receiver.samp_offset = {sampler: found[(receiver.tag, sampler)] - base for sampler in offsetcells.SAMPLERS}
    return found["nominal"]


# TRAINING ON THE MODEL

def knobs(receivers):
    """Per-DQ offset plusargs; a DQ that no receiver takes keeps the model's worst-sign default."""
    taken = [receiver.dq for receiver in receivers]
    if len(set(taken)) != len(taken) or not all(0 <= dq < DQ for dq in taken):
        raise OffsetError(f"receivers must take distinct DQ from 0 to {DQ - 1}, not {taken}")
    found = {}
    for receiver in receivers:
        found[f"pre_offset_dq{receiver.dq}_mv"] = f"{receiver.pre_offset * 1e3:.4f}"
        for sampler in offsetcells.SAMPLERS:
            found[f"samp_offset_{sampler}_dq{receiver.dq}_mv"] = f"{receiver.samp_offset[sampler] * 1e3:.4f}"
    return found


def train(binary, params, folder, receivers):
    """Codes and the eye scan of each receiver's DQ from one training on the model."""
    text = slicesim.run(binary, params, folder, "offset", "offset.log", prbs_bits=CAPTURE_BITS,
                        shift_span_mv=f"{SHIFT_SPAN * 1e3:g}", shift_steps=SHIFT_STEPS, **knobs(receivers))
    return read_training(text, receivers)


def read_scan(text):
    """Eye levels at every sampler input against the pad shift, from the eye_scan lines of a log.

    Returns {(dq, odd): (shifts, lowest ones, highest zeros, threshold)} in volts. Every
    sampler must appear once at each shift with enough decisions, at one threshold.
    """
    rows = {}
    for line in text.splitlines():
        match = SCAN_ROW.match(line.strip())
        if not match:
            continue
        try:
            dq, odd, count = int(match.group(1)), int(match.group(2)), int(match.group(7))
            shift, one, zero, threshold = (float(match.group(index)) * 1e-3 for index in range(3, 7))
        except ValueError:
            raise OffsetError(f"garbled scan line {line.strip()!r}") from None
        if not all(np.isfinite((shift, one, zero, threshold))):
            raise OffsetError(f"scan line {line.strip()!r} holds a value that is not finite")
        if count < CAPTURE_BITS // 4:
            raise OffsetError(f"DQ {dq}: {count} decisions at a pad shift of {shift * 1e3:.1f} mV")
        rows.setdefault((dq, odd), []).append((shift, one, zero, threshold))
    expected = {(dq, odd) for dq in range(DQ) for odd in (0, 1)}
    if set(rows) != expected:
        raise OffsetError(f"the eye scan lacks samplers {sorted(expected - set(rows))}")
    found = {}
    shifts = None
    for key, points in rows.items():
        table = np.array(points)
        if shifts is None:
            shifts = table[:, 0]
        if table.shape[0] != shifts.size or not np.array_equal(table[:, 0], shifts) or shifts.size < 3 \
                or np.any(np.diff(shifts) <= 0):
            raise OffsetError(f"sampler {key}: the scan shifts differ between samplers or do not rise")
        if np.ptp(table[:, 3]) > 0:
            raise OffsetError(f"sampler {key}: the threshold moved during the scan")
        found[key] = (table[:, 0], table[:, 1], table[:, 2], float(table[0, 3]))
    return found


def read_training(text, receivers):
    """Fill each receiver's codes and eye scan from the log of its training; returns the training time."""
    required = slicesim.code_names() + slicesim.STATUS + ["train_time_us", "scan_steps"]
    figures = slicesim.parse_figures(text, required)
    flags = {name: int(figures[name]) for name in slicesim.STATUS if figures[name]}
    if flags:
        raise OffsetError(f"the logic's training on the model set {flags}")
    scan = read_scan(text)
    if len(next(iter(scan.values()))[0]) != int(figures["scan_steps"]):
        raise OffsetError(f"the eye scan holds {len(next(iter(scan.values()))[0])} steps, the log "
                          f"{figures['scan_steps']:.0f}")
    for receiver in receivers:
        k = receiver.dq
        receiver.codes = {"zqpu": int(figures["zqpu"]), "vref": int(figures[f"vref_dq{k}"]),
                          "trim_even": int(figures[f"trim_even_dq{k}"]), "trim_odd": int(figures[f"trim_odd_dq{k}"])}
        receiver.eye = {sampler: scan[(k, odd)] for odd, sampler in enumerate(offsetcells.SAMPLERS)}
    return figures["train_time_us"]


def eye_centres(receivers, model):
    """The model's own pad threshold, and the eye centre and height at the pad, for each sampler."""
    for receiver in receivers:
        tap = float(model.taps[receiver.codes["vref"]])
        for sampler in offsetcells.SAMPLERS:
            shifts, ones, zeros, threshold = receiver.eye[sampler]
            pad = offsetcells.pad_referred(model.dc_x, model.dc_y, threshold, tap, receiver.pre_offset)
            centre, height = offsetcells.scan_centre(shifts, ones, zeros, threshold, pad)
            receiver.model_thresholds[sampler] = pad
            receiver.centres[sampler] = centre
            receiver.eye_heights[sampler] = height
            receiver.model_residuals[sampler] = abs(pad - centre)


# RECEIVER ON TRANSISTORS AT THE TRAINED CODES

def vref_levels(corner, folder, receivers):
    """Vref of the ladder and selector at each trained code, from their own operating point."""
    levels = {}
    for code in sorted({receiver.codes["vref"] for receiver in receivers}):
        levels[code] = lane.vref_start(corner, folder, code)
    for receiver in receivers:
        receiver.vref = levels[receiver.codes["vref"]]
    return levels


def receiver_deck(corner, receivers):
    """DC sweep of the pad, with its termination, into every receiver at its trained codes.

    The selector drives only the preamplifier gate, so each Vref is held at the level of the
    ladder and selector's own operating point at the trained code.
    """
    blocks = decks.Blocks(corner.netlist)
    zqpu = {receiver.codes["zqpu"] for receiver in receivers}
    if len(zqpu) != 1:
        raise OffsetError(f"the receivers trained on different termination codes {sorted(zqpu)}")
    lines = decks.head("lyspodslice offset: receivers at the trained codes", corner.header, corner.netlist,
                       ("odt_pu", "rx_front"))
    lines += ["Vvdd_rx vdd_rx 0 {vdd}", "Vpad pad 0 0", "Cpad pad 0 {150f*cscale}",
              blocks.termination("odt", "pad", zqpu.pop(), "vdd_rx")]
    saved = ["v(pad)"]
    for receiver in receivers:
        tag = receiver.tag
        lines.append(f"Vvref_{tag} vref_{tag} 0 {receiver.vref:.6f}")
        lines += front_lines(blocks, f"f_{tag}", receiver.cells["rx_front"], "pad", f"vref_{tag}", "vdd_rx",
                             f"outp_{tag}", f"outn_{tag}")
        saved += [f"v(outp_{tag})", f"v(outn_{tag})"]
    levels = [receiver.vref for receiver in receivers]
    low, high = min(levels) - PAD_SPAN, max(levels) + PAD_SPAN + PAD_STEP / 2
    lines += [".options klu", ".control", "set filetype=ascii", f"dc vpad {low:.6f} {high:.6f} {PAD_STEP:.6f}",
              "write receivers.raw " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pad_thresholds(work, receivers):
    """Each sampler's switching threshold at the pad on transistors.

    The pad sweep gives each preamplifier's differential output against the pad, and the
    sampler's own threshold at its trained trim, at the output common mode, is where the pad
    threshold lies on that curve.
    """
    work.runner.run("receivers", receiver_deck(work.corner, receivers))
    raw = work.runner.raw("receivers", "receivers.raw")
    pad = raw["v(pad)"]
    curves = {}
    for receiver in receivers:
        tag = receiver.tag
        outp, outn = raw[f"v(outp_{tag})"], raw[f"v(outn_{tag})"]
        curves[tag] = outp - outn
        near = int(np.argmin(np.abs(pad - receiver.vref)))
        receiver.common_mode = 0.5 * float(outp[near] + outn[near])

    wanted = {}
    for receiver in receivers:
        for sampler in offsetcells.SAMPLERS:
            guess = receiver.eye[sampler][3]
            wanted[(receiver.tag, sampler)] = (receiver.sampler_identity(sampler),
                                               receiver.cells[f"rx_sampler_{sampler}"],
                                               receiver.codes[f"trim_{sampler}"], receiver.common_mode, guess,
                                               TRIM_BRACKET)
    found = sampler_thresholds(work, "trained", wanted)
    for receiver in receivers:
        for sampler in offsetcells.SAMPLERS:
            threshold = found[(receiver.tag, sampler)]
            receiver.thresholds[sampler] = threshold
            receiver.pad_thresholds[sampler] = offsetcells.crossing(pad, curves[receiver.tag], threshold)
            receiver.residuals[sampler] = abs(receiver.pad_thresholds[sampler] - receiver.centres[sampler])


# WHOLE RUN

def measure_offsets(corner, folder, receivers, params, bracket=ZERO_BRACKET):
    """Each receiver's preamplifier and sampler offsets on transistors, in the model's convention.

    Returns the parameter file's receiver items, the Characterisation whose runner holds the decks
    and their CPU, and the nominal checks.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    model = CornerModel(params, corner.name)
    own = write_netlist(corner, folder, receivers)
    work = Characterisation(own, folder)
    nominal_zero, common_mode = preamp_offsets(work, receivers, model)
    work.pre_cm = common_mode
    nominal_sampler = sampler_offsets(work, receivers, model, common_mode, bracket)
    return model, work, {"nominal_zero": nominal_zero, "common_mode": common_mode,
                         "nominal_sampler": nominal_sampler}


def check_receivers(corner, folder, work, model, receivers):
    """Eye centres from the model's scan, then the pad thresholds on transistors at the trained codes."""
    eye_centres(receivers, model)
    vref_levels(corner, Path(folder) / "vref", receivers)
    pad_thresholds(work, receivers)
