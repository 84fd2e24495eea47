import re

from lyspod.errors import MeasureError

FIGURE = "unknown_outputs"
SELECT_FIGURE = "vref_select_errors"


def count(log, figure):
    """A count that tb_reset prints as 'figure = N'; a missing, repeated or garbled line fails."""
    line = re.compile(rf"^\s*{figure}\s*=\s*(.*?)\s*$")
    values = []
    for text in log.splitlines():
        match = line.match(text)
        if match:
            values.append(match.group(1))
    if not values:
        raise MeasureError(f"the simulation printed no '{figure} = N' line")
    if len(values) > 1:
        raise MeasureError(f"the simulation printed '{figure}' {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise MeasureError(f"'{figure} = {values[0]}' is not a count")
    return int(values[0])


def unknown_outputs(log):
    """The count of unknown output bits printed by tb_reset."""
    return count(log, FIGURE)


def vref_select_errors(log):
    """Mismatches of a DQ's Vref selects against its code, checked by tb_reset at two codes on every DQ."""
    return count(log, SELECT_FIGURE)
