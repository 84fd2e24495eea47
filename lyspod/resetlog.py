import re

from lyspod.errors import MeasureError

FIGURE = "unknown_outputs"
LINE = re.compile(rf"^\s*{FIGURE}\s*=\s*(.*?)\s*$")


def unknown_outputs(log):
    """The count of unknown output bits printed by tb_reset; a missing, repeated or garbled line fails."""
    values = []
    for line in log.splitlines():
        match = LINE.match(line)
        if match:
            values.append(match.group(1))
    if not values:
        raise MeasureError(f"the simulation printed no '{FIGURE} = N' line")
    if len(values) > 1:
        raise MeasureError(f"the simulation printed '{FIGURE}' {len(values)} times")
    text = values[0]
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"'{FIGURE} = {text}' is not a count")
    return int(text)
