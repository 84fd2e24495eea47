import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LADDER = ROOT / "channel" / "interposer.sp"
PORT = 50.0
SPICEINIT = "set num_threads=1\n"


class NgspiceOutputError(RuntimeError):
    pass


# RAW FILES

def read_raw(path):
    """Vectors of an ngspice ASCII raw file by name, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceOutputError(f"{path}: no ngspice output")
    lines = path.read_text(errors="replace").splitlines()

    header = {}
    names = []
    row = 0
    while row < len(lines):
        line = lines[row]
        row += 1
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for _ in range(count):
                if row >= len(lines):
                    raise NgspiceOutputError(f"{path}: variable list ends early")
                fields = lines[row].split()
                row += 1
                if len(fields) < 2:
                    raise NgspiceOutputError(f"{path}: garbled variable line {lines[row - 1]!r}")
                names.append(fields[1])
            continue
        if line.startswith("Values:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    else:
        raise NgspiceOutputError(f"{path}: no Values section (binary or not a raw file)")

    if not names:
        raise NgspiceOutputError(f"{path}: no variables")
    is_complex = "complex" in header.get("Flags", "")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NgspiceOutputError(f"{path}: no point count in header") from None

    tokens = " ".join(lines[row:]).split()
    width = len(names) + 1
    if len(tokens) < points * width:
        raise NgspiceOutputError(f"{path}: {len(tokens) // width} of {points} points")
    data = np.empty((points, len(names)), complex if is_complex else float)
    try:
        for point in range(points):
            fields = tokens[point * width:(point + 1) * width]
            if int(fields[0]) != point:
                raise ValueError(f"point {fields[0]} where {point} was due")
            for column, text in enumerate(fields[1:]):
                if is_complex:
                    real, imag = text.split(",")
                    data[point, column] = complex(float(real), float(imag))
                else:
                    data[point, column] = float(text)
    except ValueError as error:
        raise NgspiceOutputError(f"{path}: garbled value ({error})") from None
    if not np.all(np.isfinite(data)):
        raise NgspiceOutputError(f"{path}: non-finite values")
    return {name: data[:, column] for column, name in enumerate(names)}


def vector(raw, name):
    if name not in raw:
        raise NgspiceOutputError(f"no vector {name} in output (have {', '.join(raw)})")
    return raw[name]


# RUNS

def run_ngspice(deck, workdir, name="run", timeout=600):
    """Write and run one batch deck; return the raw files that it was due to write."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", log_path.name, deck_path.name],
                            cwd=workdir, capture_output=True, text=True, timeout=timeout)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    tail = "\n".join((log + result.stderr).strip().splitlines()[-12:])
    if result.returncode != 0:
        raise NgspiceOutputError(f"ngspice exit {result.returncode} on {deck_path}:\n{tail}")
    for line in log.splitlines():
        if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower():
            raise NgspiceOutputError(f"ngspice reported an error on {deck_path}:\n{tail}")
    return log


def check_end(time, stop):
    """An aborted transient can exit 0, so the last time point is checked."""
    if len(time) == 0 or time[-1] < stop * (1 - 1e-6):
        reached = time[-1] if len(time) else 0.0
        raise NgspiceOutputError(f"transient stopped at {reached:.4g} s of {stop:.4g} s")


# FREQUENCY DOMAIN

def s21(source, output):
    """Transmission with PORT ohm at both ends: 2 V(output) / V(source)."""
    source = np.asarray(source)
    output = np.asarray(output)
    if source.shape != output.shape:
        raise ValueError("source and output vectors differ in length")
    if np.any(source == 0):
        raise ValueError("source vector has zeros")
    return 2 * output / source


def loss_db(freq, response, at):
    freq = np.asarray(freq, float)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude_db = 20 * np.log10(np.abs(response))
    return -float(np.interp(at, freq, magnitude_db))


# PULSES

def trapezoid_points(amplitude, width, edge, start):
    """Corners of a pulse of the given width at half amplitude, as (time, value) pairs."""
    return [(0.0, 0.0), (start, 0.0), (start + edge, amplitude),
            (start + width, amplitude), (start + width + edge, 0.0)]


def trapezoid_spectrum(freq, amplitude, width, edge, start):
    freq = np.asarray(freq, float)
    centre = start + (width + edge) / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def uniform_grid(freq):
    freq = np.asarray(freq, float)
    if len(freq) < 3 or freq[0] != 0.0:
        raise ValueError("the sweep must be linear and start at 0 Hz")
    step = np.diff(freq)
    if np.max(np.abs(step - step[0])) > 1e-6 * step[0]:
        raise ValueError("the sweep is not uniform")
    return step[0]


def pulse_response(freq, response, amplitude, width, edge, start, time_step=1e-12):
    """Output across the load for a trapezoid from a PORT ohm source, by inverse FFT."""
    df = uniform_grid(freq)
    spectrum = np.asarray(response) * trapezoid_spectrum(freq, amplitude, width, edge, start) / 2
    size = max(int(np.ceil(1 / (df * time_step))), 2 * (len(freq) - 1))
    size += size % 2
    padded = np.zeros(size // 2 + 1, complex)
    padded[:len(freq)] = spectrum
    # the top point stands for both signs of the Nyquist frequency
    if len(freq) == len(padded):
        padded[-1] = padded[-1].real
    value = np.fft.irfft(padded, size) * size * df
    time = np.arange(size) / (size * df)
    return time, value


def pulse_mismatch(reference_time, reference, time, value, start, stop):
    """Largest difference between two waveforms in [start, stop], over the reference peak."""
    grid = np.asarray(reference_time)
    keep = (grid >= start) & (grid <= stop)
    if not np.any(keep):
        raise ValueError("no reference points in the window")
    if time[0] > start or time[-1] < stop:
        raise ValueError("the compared waveform does not span the window")
    expected = np.asarray(reference)[keep]
    measured = np.interp(grid[keep], time, value)
    peak = np.max(np.abs(expected))
    if peak == 0:
        raise ValueError("reference is zero in the window")
    return float(np.max(np.abs(measured - expected)) / peak)


# LADDER DECKS

PORTS3 = ("a_in", "v_in", "b_in", "a_out", "v_out", "b_out")
PORTS1 = ("in", "out")


def ladder_deck(analysis, drive, source, single=False, scale=1.0, ladder=LADDER, raw="out.raw"):
    """The ladder with PORT ohms on every port, one of them driven through PORT ohms."""
    ports = PORTS1 if single else PORTS3
    drive = drive or ports[0 if single else 1]
    if drive not in ports:
        raise ValueError(f"{drive} is not a port of the ladder")
    lines = [
        "interposer ladder between 50 Ohm ports",
        f".param rscale={scale:g} lscale={scale:g} cscale={scale:g}",
        f".include {Path(ladder).resolve()}",
        f"Vsrc src 0 {source}",
        f"Rsrc src {drive} {PORT:g}",
    ]
    lines += [f"Rport_{port} {port} 0 {PORT:g}" for port in ports if port != drive]
    lines.append(f"Xline {' '.join(ports)} 0 {'interposer1' if single else 'interposer3'}")
    probes = " ".join(f"v({name})" for name in ("src",) + ports)
    lines += [".control", analysis, "set filetype=ascii", f"write {raw} {probes}", ".endc", ".end", ""]
    return "\n".join(lines)


def ladder_ac(workdir, drive=None, single=False, scale=1.0, stop=50e9, points=2001, ladder=LADDER):
    deck = ladder_deck(f"ac lin {points} 0 {stop:g}", drive, "dc 0 ac 1", single, scale, ladder)
    run_ngspice(deck, workdir, "ac")
    raw = read_raw(Path(workdir) / "out.raw")
    if len(vector(raw, "frequency")) != points:
        raise NgspiceOutputError(f"AC sweep has {len(raw['frequency'])} of {points} points")
    return raw


def ladder_pulse(workdir, amplitude, width, edge, start, stop, step=0.5e-12, drive=None,
                 single=False, scale=1.0, ladder=LADDER):
    corners = trapezoid_points(amplitude, width, edge, start)
    source = "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in corners) + ")"
    analysis = f"tran {step:g} {stop:g} 0 {step:g}"
    deck = ladder_deck(analysis, drive, source, single, scale, ladder)
    run_ngspice(deck, workdir, "tran")
    raw = read_raw(Path(workdir) / "out.raw")
    check_end(vector(raw, "time"), stop)
    return raw
