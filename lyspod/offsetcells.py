import math
import re

import numpy as np

from lyspod.errors import MeasureError

# PAIR OFFSETS
# The specification's 15 mV threshold offset is delvtrand on the inp-side device of each
# input pair. In the BSIM-CMG model a positive delvtrand lowers the NMOS threshold, so
# +15 mV on the preamplifier's Ninp acts as the pad 15 mV higher (model pre_offset +15 mV)
# and +15 mV on a sampler's Ninp lowers its threshold (model samp_offset -15 mV).
PAIR_DVT = 15e-3
PAIR_DEVICE = "Ninp"

# MISMATCH
# Pelgrom scaling by fin count, sigma(n) = SIGMA_FIN / sqrt(n), with SIGMA_FIN set so that
# the sampler's 4-fin input pair has 3 sigma = 15 mV on the difference of its devices. The
# rule gives the preamplifier's 1750-fin pair 0.72 mV, so that pair alone is raised to the
# specification's 15 mV at 3 sigma.
PAIR_SIGMA = 15e-3 / (3 * math.sqrt(2))          # one device of a pair, 3.536 mV
SAMPLER_PAIR_FINS = 4
SIGMA_FIN = PAIR_SIGMA * math.sqrt(SAMPLER_PAIR_FINS)
PAIR_SIGMA_DEVICES = {("rx_preamp", "Ninp"), ("rx_preamp", "Ninn")}

# RECEIVER CELLS
# rx_front is the level file, the others come from the bench's cell netlist. Each variant is a
# renamed copy, so one deck can hold several receivers with different offsets.
SAMPLERS = ("even", "odd")
MISMATCH_CELLS = ("rx_bias", "rx_preamp", "rx_front", "rx_sampler_even", "rx_sampler_odd")

DEVICE = re.compile(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_lvt)\b(.*)$", re.IGNORECASE)
NFIN = re.compile(r"\bnfin\s*=\s*(\d+)\b", re.IGNORECASE)


class OffsetError(MeasureError):
    pass


# SUBCIRCUIT TEXT

def subckt_lines(text, name):
    """The lines of subcircuit `name`, from its .subckt line to its .ends line."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt" and line.split()[1] == name]
    if len(starts) != 1:
        raise OffsetError(f"subcircuit {name} is defined {len(starts)} times, expected once")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        word = lines[index].split()[:1]
        if word and word[0].lower() == ".ends":
            return lines[start:index + 1]
        if word and word[0].lower() == ".subckt":
            break
    raise OffsetError(f"subcircuit {name} has no .ends")


def devices(text, name):
    """(device, model, fins) of every transistor of subcircuit `name`, in netlist order."""
    found = []
    for line in subckt_lines(text, name)[1:-1]:
        match = DEVICE.match(line.strip())
        if not match:
            continue
        fins = NFIN.search(match.group(7))
        if not fins:
            raise OffsetError(f"{name}: device {match.group(1)} has no nfin")
        found.append((match.group(1), match.group(6).lower(), int(fins.group(1))))
    if not found:
        raise OffsetError(f"subcircuit {name} holds no transistor")
    return found


def variant(text, name, new_name, shifts, renames=None):
    """Subcircuit `name` renamed to new_name, with delvtrand (V) on the devices in shifts.

    renames maps subcircuits instantiated inside it to the names of their variants.
    A device in shifts that the cell lacks, or one that carries delvtrand already, fails.
    """
    renames = renames or {}
    lines = subckt_lines(text, name)
    header = lines[0].split()
    header[1] = new_name
    out = [" ".join(header)]
    done = set()
    for line in lines[1:]:
        words = line.split()
        match = DEVICE.match(line.strip())
        if match and match.group(1) in shifts:
            if "delvtrand" in line.lower():
                raise OffsetError(f"{name}: {match.group(1)} already carries delvtrand")
            body, _, comment = line.partition(";")
            line = f"{body.rstrip()} delvtrand={shifts[match.group(1)]:.6e}"
            done.add(match.group(1))
        elif words and words[0][:1] in "Xx":
            cell = next((word for word in reversed(words) if "=" not in word and not word.startswith(";")), None)
            if cell in renames:
                index = len(words) - 1 - words[::-1].index(cell)
                words[index] = renames[cell]
                line = " ".join(words)
        out.append(line)
    missing = sorted(set(shifts) - done)
    if missing:
        raise OffsetError(f"{name} has no device {', '.join(missing)}")
    return "\n".join(out)


def receiver_names(tag):
    return {"rx_bias": f"rx_bias_{tag}", "rx_preamp": f"rx_preamp_{tag}", "rx_front": f"rx_front_{tag}",
            "rx_sampler_even": f"rx_sampler_{tag}_even", "rx_sampler_odd": f"rx_sampler_{tag}_odd"}


def receiver_variant(cells_text, front_text, tag, shifts):
    """Renamed copies of rx_bias, rx_preamp, rx_front and both samplers with their delvtrand.

    shifts maps (cell, device) to volts, where cell is one of MISMATCH_CELLS.
    """
    names = receiver_names(tag)
    unknown = sorted({cell for cell, _ in shifts} - set(names))
    if unknown:
        raise OffsetError(f"no receiver cell {', '.join(unknown)}")
    of = lambda cell: {device: value for (owner, device), value in shifts.items() if owner == cell}
    parts = [variant(cells_text, "rx_bias", names["rx_bias"], of("rx_bias")),
             variant(cells_text, "rx_preamp", names["rx_preamp"], of("rx_preamp")),
             variant(front_text, "rx_front", names["rx_front"], of("rx_front"),
                     {"rx_bias": names["rx_bias"], "rx_preamp": names["rx_preamp"]})]
    for sampler in SAMPLERS:
        parts.append(variant(cells_text, "rx_sampler", names[f"rx_sampler_{sampler}"], of(f"rx_sampler_{sampler}")))
    return "\n\n".join(parts) + "\n"


# OFFSET SETS

def sign_label(signs):
    """ppp, pnp, ...: p for +15 mV on Ninp of the preamplifier, even and odd sampler pair in turn."""
    if any(sign not in (1, -1) for sign in signs):
        raise OffsetError(f"signs must be +1 or -1, not {signs}")
    return "".join("p" if sign > 0 else "n" for sign in signs)


def pair_shifts(pre_sign, even_sign, odd_sign, dvt=PAIR_DVT):
    """delvtrand on the inp-side device of the preamplifier pair and of each sampler pair."""
    signs = (pre_sign, even_sign, odd_sign)
    if any(sign not in (1, -1) for sign in signs):
        raise OffsetError(f"signs must be +1 or -1, not {signs}")
    return {("rx_preamp", PAIR_DEVICE): pre_sign * dvt,
            ("rx_sampler_even", PAIR_DEVICE): even_sign * dvt,
            ("rx_sampler_odd", PAIR_DEVICE): odd_sign * dvt}


def device_sigma(cell, device, fins):
    if fins < 1:
        raise OffsetError(f"{cell} {device}: {fins} fins")
    if (cell, device) in PAIR_SIGMA_DEVICES:
        return PAIR_SIGMA
    return SIGMA_FIN / math.sqrt(fins)


def mismatch_shifts(seed, table):
    """delvtrand of every device from a fixed seed.

    table maps each cell of MISMATCH_CELLS to its devices() list. The draws follow the order of
    MISMATCH_CELLS and of the devices in each cell, so a seed always gives the same sample.
    """
    missing = [cell for cell in MISMATCH_CELLS if cell not in table]
    if missing:
        raise OffsetError(f"no device list for {', '.join(missing)}")
    generator = np.random.default_rng(seed)
    shifts = {}
    for cell in MISMATCH_CELLS:
        for device, _, fins in table[cell]:
            shifts[(cell, device)] = float(generator.normal(0.0, device_sigma(cell, device, fins)))
    return shifts


def device_table(cells_text, front_text):
    sampler = devices(cells_text, "rx_sampler")
    return {"rx_bias": devices(cells_text, "rx_bias"), "rx_preamp": devices(cells_text, "rx_preamp"),
            "rx_front": devices(front_text, "rx_front"), "rx_sampler_even": sampler, "rx_sampler_odd": sampler}


# MEASUREMENTS

def crossing(x, y, level):
    """The one x at which y crosses level, rising, by linear interpolation.

    x must rise. No crossing, a falling one or more than one fails.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise OffsetError("sweep must be two 1-D arrays of equal length, at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise OffsetError("sweep holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise OffsetError("sweep input does not rise")
    above = y > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise OffsetError(f"no crossing of {level * 1e3:.3f} mV between {y.min() * 1e3:.2f} and "
                          f"{y.max() * 1e3:.2f} mV")
    if changes.size > 1 or above[0]:
        raise OffsetError(f"{changes.size} crossings of {level * 1e3:.3f} mV, or a falling one")
    index = int(changes[0])
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return float(x[index] + fraction * (x[index + 1] - x[index]))


def eye_edge(shifts, margin, direction):
    """Pad shift at which an eye margin first closes, walking from zero shift in direction (+1 or -1).

    shifts must rise and hold zero, where the margin must be open.
    """
    shifts, margin = np.asarray(shifts, dtype=float), np.asarray(margin, dtype=float)
    if shifts.ndim != 1 or shifts.shape != margin.shape or shifts.size < 3:
        raise OffsetError("a scan must be two 1-D arrays of equal length, at least three points")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(margin))) or np.any(np.diff(shifts) <= 0):
        raise OffsetError("scan shifts must be finite and rising, and margins finite")
    start = int(np.argmin(np.abs(shifts)))
    if abs(shifts[start]) > 1e-9:
        raise OffsetError("the scan does not hold zero shift")
    if not margin[start] > 0:
        raise OffsetError(f"the eye is closed at zero shift (margin {margin[start] * 1e3:.3f} mV)")
    if direction not in (1, -1):
        raise OffsetError(f"direction must be +1 or -1, not {direction}")
    index = start
    while 0 <= index + direction < shifts.size:
        following = index + direction
        if margin[following] <= 0:
            fraction = margin[index] / (margin[index] - margin[following])
            return float(shifts[index] + fraction * (shifts[following] - shifts[index]))
        index = following
    raise OffsetError(f"the eye does not close within the scan ({shifts[0] * 1e3:.1f} to {shifts[-1] * 1e3:.1f} mV)")


def scan_centre(shifts, lowest_one, highest_zero, threshold, threshold_pad):
    """Eye centre and height at the pad from a scan of pad shifts.

    At each shift the lowest one and the highest zero at the sampler input are given, against
    the sampler's threshold. The eye closes on the ones at a shift below zero and on the zeros
    at one above, and its centre lies halfway between them, counted from the pad level at which
    the sampler's threshold rests (threshold_pad).
    """
    ones = np.asarray(lowest_one, dtype=float) - threshold
    zeros = threshold - np.asarray(highest_zero, dtype=float)
    top = eye_edge(shifts, ones, -1)
    bottom = eye_edge(shifts, zeros, 1)
    return threshold_pad - 0.5 * (top + bottom), bottom - top


def model_input(dc_x, dc_y, level):
    """Preamplifier input (pad - Vref + offset) at which the model's DC transfer gives level."""
    return crossing(dc_x, dc_y, level)


def pad_referred(dc_x, dc_y, level, vref, pre_offset):
    """Pad voltage at which the model's preamplifier output rests at level (all in V)."""
    return vref + model_input(dc_x, dc_y, level) - pre_offset


def worst_case(residuals):
    """(name, value) of the largest residual; every value must be a finite number."""
    if not residuals:
        raise OffsetError("no residual to pick a worst from")
    for name, value in residuals.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise OffsetError(f"residual {name} is {value!r}")
    name = max(residuals, key=lambda key: residuals[key])
    return name, residuals[name]


def spread(values):
    """Mean, standard deviation (n - 1) and largest of the samples' residuals."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise OffsetError(f"a spread needs at least two finite values, not {values.tolist()}")
    return float(values.mean()), float(values.std(ddof=1)), float(values.max())
