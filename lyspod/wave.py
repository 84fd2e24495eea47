import re
from pathlib import Path

import numpy as np

from lyspod.errors import MeasureError

# ngspice can stop a transient and still exit with code 0
ABORT_PATTERNS = [
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"^\s*error\b", re.IGNORECASE),
]


def _read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line) for number, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    return lines


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by 'time' and by the requested names.
    Names are matched without regard to case, as ngspice lowers them.
    """
    lines = _read_lines(path)

    # HEADER
    header = [name.lower() for name in lines[0][1].split()]
    if header[0] != "time":
        raise MeasureError(
            f"{path}: first column is {header[0]!r}, not time "
            "(wr_singlescale and wr_vecnames must be set)")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(
            f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data rows")

    # ROWS
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, "
                f"expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = [np.nan]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()!r}")
        rows.append(values)
    table = np.array(rows)
    numbers = [number for number, _ in lines[1:]]

    # TIME AXIS
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = 1 + int(np.argmax(steps <= 0))
        raise MeasureError(
            f"{path}: time is not strictly increasing at line {numbers[index]} "
            f"(t = {time[index]:.6g} s)")

    result = {"time": time}
    for name in names:
        result[name] = table[:, header.index(name.lower())]
    return result


def check_log(path, t_stop, wave_path):
    """Raise unless the run logged at path reached t_stop (s).

    A clean log is not enough: the last time point of the wave file must
    reach t_stop as well. Returns that last time point.
    """
    for _, line in _read_lines(path):
        for pattern in ABORT_PATTERNS:
            if pattern.search(line):
                raise MeasureError(f"{path}: run did not finish: {line.strip()}")

    end = read_wrdata(wave_path, [])["time"][-1]
    if end < t_stop * (1 - 1e-6):
        raise MeasureError(
            f"{wave_path}: run stopped at {end:.6g} s, before {t_stop:.6g} s")
    return float(end)


def check_waveform(time, value):
    """Return time and value as float arrays, or raise if they cannot be a waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(
            f"time and value must be 1-D and of equal length "
            f"(got {time.shape} and {value.shape})")
    if time.size < 2:
        raise MeasureError("waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, value
