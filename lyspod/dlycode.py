"""Select decode for the strobe delay line (dly_line)."""

CELLS = 26
COARSE_UNITS = 4
CODES = 128


def ports():
    return [f"fine{i}" for i in range(CELLS)] + [f"coarse{i}" for i in range(CELLS)]


def fine_cells(front, count):
    # Fine loads go two to four cells behind the coarse front, where both
    # neighbours already carry a coarse load, so each fine step sees the same
    # surroundings. Near code 0 they sit on the first cells instead.
    if front < 4:
        return list(range(count))
    return [front - 2 - k for k in range(count)]


def selects(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"delay code must be an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"delay code {code} is outside 0..{CODES - 1}")

    coarse_full = CELLS * COARSE_UNITS
    if code < coarse_full:
        coarse, fine = divmod(code, COARSE_UNITS)
        fines = fine_cells(coarse, fine)
    else:
        coarse = CELLS
        # Past full coarse the fines start at cell 1. Cells 0, 24 and 25 see
        # the line's own input and output stages and are left out.
        fines = list(range(1, CELLS - 1))[:code - coarse_full]

    levels = dict.fromkeys(ports(), 0)
    for cell in range(coarse):
        levels[f"coarse{cell}"] = 1
    for cell in fines:
        levels[f"fine{cell}"] = 1
    return levels


def units(levels):
    fine = sum(levels[f"fine{i}"] for i in range(CELLS))
    coarse = sum(levels[f"coarse{i}"] for i in range(CELLS))
    return fine + COARSE_UNITS * coarse
