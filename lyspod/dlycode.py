"""Select decode for the strobe delay line (dly_line)."""

CELLS = 52
COARSE_UNITS = 4
CODES = 256


def active_low(cell):
    # odd cells idle high and switch their plates to vdd through PMOS devices
    return cell % 2 == 1


def port(kind, cell):
    return f"{kind}_n{cell}" if active_low(cell) else f"{kind}{cell}"


def ports():
    return [port("fine", i) for i in range(CELLS)] + [port("coarse", i) for i in range(CELLS)]


def fine_cells(front, count):
    # Fine loads go two to four cells behind the coarse front, where both
    # neighbours already carry a coarse load, so each fine step sees the same
    # surroundings. Near code 0 they sit on the first cells instead.
    if front < 4:
        return list(range(count))
    return [front - 2 - k for k in range(count)]


def loads(code):
    """Cells with their fine and coarse loads switched in, as two sets."""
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
        # Past full coarse the fines start at cell 1. The first and last
        # cells see the line's own input and output stages and are left out.
        fines = list(range(1, CELLS - 1))[:code - coarse_full]
    return set(fines), set(range(coarse))


def selects(code):
    fines, coarses = loads(code)
    levels = {}
    for kind, chosen in (("fine", fines), ("coarse", coarses)):
        for cell in range(CELLS):
            on = cell in chosen
            levels[port(kind, cell)] = int(not on) if active_low(cell) else int(on)
    return {name: levels[name] for name in ports()}


def units(levels):
    def on(kind, cell):
        level = levels[port(kind, cell)]
        return 1 - level if active_low(cell) else level
    return sum(on("fine", i) + COARSE_UNITS * on("coarse", i) for i in range(CELLS))
