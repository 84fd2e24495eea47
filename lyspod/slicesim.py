import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from lyspod import simcache
from lyspod.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL_FILES = ["lyspod_model.sv", "pod_channel.sv", "rx_preamp.sv", "vref_select.sv", "idle_wake.sv",
               "slice_model.sv"]
DQ = 8
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class SliceSimError(MeasureError):
    pass


# BUILD
def sources(rtl_dir=None):
    rtl_dir = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    rtl = sorted(rtl_dir.glob("*.sv"))
    if not any(path.name == "lyspod_logic.sv" for path in rtl):
        raise SliceSimError(f"{rtl_dir}: no lyspod_logic.sv")
    model = [ROOT / "model" / name for name in MODEL_FILES]
    missing = [str(path) for path in model if not path.is_file()]
    if missing:
        raise SliceSimError(f"missing model sources: {', '.join(missing)}")
    return model + rtl + [ROOT / "tb" / "tb_slice.sv"]


def build(folder, rtl_dir=None, cases=False):
    """Build tb_slice with Verilator in folder and return the binary; cases adds the logic bench's cases."""
    folder = Path(folder).resolve()
    work = folder / "verilator"
    work.mkdir(parents=True, exist_ok=True)
    # Loops are not unrolled and the start-up code is not optimised, because the
    # testbench and the logic are large and compile time is most of the cost. Variables start at
    # zero unless a run asks for random initial values.
    command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--unroll-count", "4",
               "--x-initial", "unique",
               "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-I" + str(ROOT / "model"), "-I" + str(ROOT / "tb"),
               "--top-module", "tb_slice", "-Mdir", str(work), "-o", "tb_slice",
               "-MAKEFLAGS", "OPT_SLOW=-O0"]
    if cases:
        command.append("+define+LOGIC_CASES")
    files = sources(rtl_dir)
    command += [str(path) for path in files]
    binary = work / "tb_slice"

    def execute():
        environ = dict(os.environ, TMPDIR="/tmp")
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environ)
        (folder / "verilator.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not binary.is_file():
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
            raise SliceSimError(f"Verilator build failed in {work}:\n{tail}")

    # every bench that trains builds the same testbench; a build of the same sources earlier in this
    # sign-off run is copied (simcache)
    key = simcache.build_key(command, work, files, [ROOT / "model", ROOT / "tb"])
    if simcache.build(work, "tb_slice", key, execute):
        (folder / "verilator.log").write_text((work / simcache.NOTE).read_text())
    return binary


# RUN
def plusargs(knobs):
    args = []
    for name, value in knobs.items():
        if value is None or value is False:
            continue
        if value is True:
            args.append(f"+{name}")
        else:
            args.append(f"+{name}={value}")
    return args


def params_corner(params_path):
    """The corner named in a parameter file."""
    path = Path(params_path)
    if not path.is_file():
        raise SliceSimError(f"{path}: no such parameter file")
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "corner":
            if len(fields) != 2:
                raise SliceSimError(f"{path}: garbled corner line {line!r}")
            return fields[1]
    raise SliceSimError(f"{path}: no corner line")


def params_value(params_path, key):
    for line in Path(params_path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == key:
            try:
                value = float(fields[1])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SliceSimError(f"{params_path}: {key} is {fields[1]!r}")
            return value
    raise SliceSimError(f"{params_path}: no key {key}")


def run(binary, params_path, folder, mode, log_name, random_seed=None, **knobs):
    """Run one mode of tb_slice and return its log text; a failed run raises. With random_seed every
    variable without an initial value, each flop among them, starts from a random value of that seed."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = Path(binary).resolve()
    if not binary.is_file():
        raise SliceSimError(f"{binary}: no such binary")
    command = [str(binary), f"+mode={mode}", f"+params={Path(params_path).resolve()}",
               f"+corner={params_corner(params_path)}"] + plusargs(knobs)
    if random_seed is not None:
        command += ["+verilator+rand+reset+2", f"+verilator+seed+{int(random_seed)}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log_name).write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0 or "%Fatal" in text or "%Error" in text:
        tail = "\n".join(text.splitlines()[-10:])
        raise SliceSimError(f"{binary.name} +mode={mode} failed (exit {result.returncode}):\n{tail}")
    return text


def parse_figures(text, required=()):
    """Figures printed as 'name = number'. A figure given twice, a value that is not a
    finite number, or a required name missing, fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SliceSimError(f"figure {name} is not a number: {value!r}")
        if not math.isfinite(number):
            raise SliceSimError(f"figure {name} is {value}")
        if name in figures:
            raise SliceSimError(f"figure {name} is printed twice")
        figures[name] = number
    missing = [name for name in required if name not in figures]
    if missing:
        raise SliceSimError(f"no figure {', '.join(missing)} in the output")
    return figures


def code_names():
    names = ["zqpd", "zqpu", "gate_open", "rx_latency"]
    for k in range(DQ):
        names += [f"latency_dq{k}", f"vref_dq{k}", f"delay_dq{k}", f"trim_even_dq{k}", f"trim_odd_dq{k}"]
    return names


STATUS = ["zq_fail", "train_fail", "gate_fail", "read_fail", "timed_out", "rx_lost", "trim_rail"]


def _binary(folder, binary, rtl_dir):
    return Path(binary) if binary else build(folder, rtl_dir)


# MODES
def build_zq(folder, rtl_dir=None):
    """Build tb_zq (the logic's ZQ sequencer with the model's replica and comparator) in folder."""
    folder = Path(folder).resolve()
    work = folder / "verilator_zq"
    work.mkdir(parents=True, exist_ok=True)
    rtl_dir = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    sources = [ROOT / "model" / "lyspod_model.sv", rtl_dir / "lyspod_sync.sv", rtl_dir / "lyspod_zq.sv",
               ROOT / "tb" / "tb_zq.sv"]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise SliceSimError(f"missing ZQ sources: {', '.join(missing)}")
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-I" + str(ROOT / "model"), "--top-module", "tb_zq", "-Mdir", str(work), "-o", "tb_zq",
               "-MAKEFLAGS", "OPT_SLOW=-O0"] + [str(path) for path in sources]
    binary = work / "tb_zq"

    def execute():
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, TMPDIR="/tmp"))
        (folder / "verilator_zq.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not binary.is_file():
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
            raise SliceSimError(f"Verilator build of tb_zq failed in {work}:\n{tail}")

    key = simcache.build_key(command, work, sources, [ROOT / "model"])
    if simcache.build(work, "tb_zq", key, execute):
        (folder / "verilator_zq.log").write_text((work / simcache.NOTE).read_text())
    return binary


def run_zq(params_path, folder, binary=None, rtl_dir=None, **knobs):
    """ZQ calibration by the logic's sequencer on the model; the file may hold the ZQ items alone."""
    binary = Path(binary) if binary else build_zq(folder, rtl_dir)
    text = run(binary, params_path, folder, "zq", "zq.log", **knobs)
    figures = parse_figures(text, ["zqpd", "zqpu", "zq_fail"])
    return {"zqpd": int(figures["zqpd"]), "zqpu": int(figures["zqpu"]),
            "zq_fail": bool(figures["zq_fail"])}


def _codes(figures):
    codes = {name: int(figures[name]) for name in ("zqpd", "zqpu", "gate_open", "rx_latency")}
    for field in ("latency", "vref", "delay", "trim_even", "trim_odd"):
        codes[field] = [int(figures[f"{field}_dq{k}"]) for k in range(DQ)]
    for name in STATUS:
        codes[name] = int(figures[name])
    codes["train_time_us"] = figures["train_time_us"]
    return codes


def train(params_path, folder, binary=None, rtl_dir=None, **knobs):
    """Codes per DQ, gate_open, rx_latency, status flags and the training time (us)."""
    binary = _binary(folder, binary, rtl_dir)
    text = run(binary, params_path, folder, "train", "train.log", **knobs)
    return _codes(parse_figures(text, code_names() + STATUS + ["train_time_us"]))


MODEL_FIGURES = ["prbs_bits", "prbs_errors", "margin_ui", "idle_exit_errors", "idle_codes_kept",
                 "train_time_us", "capture_slack_ps", "eye_height_pad_mv"]
DRIFT_FIGURES = ["idle_exit_errors_drift", "margin_after_drift_colder_ui", "margin_after_drift_hotter_ui",
                 "margin_after_drift_ui"]


MARGIN_FIGURES = ["prbs_bits", "prbs_errors", "margin_ui", "margin_dq", "margin_sampler_odd", "train_time_us",
                  "capture_slack_ps", "eye_height_pad_mv"]


def dq_figures():
    """Each DQ's own sampling margin and the width of its widest delay window."""
    return [f"margin_dq{k}_ui" for k in range(DQ)] + [f"window_dq{k}_codes" for k in range(DQ)]


def margin_figures(params_path, folder, binary=None, rtl_dir=None, **knobs):
    """Training with the worst-sign pair offsets, PRBS on all 8 DQ and the sampling margin, without idle."""
    binary = _binary(folder, binary, rtl_dir)
    text = run(binary, params_path, folder, "margin", "margin.log", **knobs)
    return parse_figures(text, code_names() + STATUS + MARGIN_FIGURES)


def model_figures(params_path, folder, binary=None, rtl_dir=None, drift=True, **knobs):
    """Training, PRBS on all 8 DQ, the sampling margin and the idle exits; drift=False leaves out the
    exits with drift, for a parameter file without the drift table."""
    binary = _binary(folder, binary, rtl_dir)
    text = run(binary, params_path, folder, "model", "model.log", no_drift=not drift, **knobs)
    drift_figures = DRIFT_FIGURES if drift else []
    figures = parse_figures(text, code_names() + STATUS + MODEL_FIGURES + drift_figures + dq_figures())
    if not drift and any(name in figures for name in DRIFT_FIGURES):
        raise SliceSimError("the model printed drift figures under +no_drift")
    result = dict(figures)
    result["codes"] = _codes(figures)
    return result


def aggressor_launch(params_path, ctl_time):
    """Launch instant on the L grid of a lane bench aggressor whose edge sits at ctl_time."""
    return ctl_time + 10e-12 - params_value(params_path, "tx_pad_delay")


def waveform(params_path, folder, victim_bits, neighbour_bits_a, neighbour_bits_b, first_launch,
             aggressor_ctl_a=None, aggressor_ctl_b=None, codes=None, stop=None, binary=None,
             rtl_dir=None, **knobs):
    """Preamplifier differential output of the victim at a 1 ps step, as (time, value).

    first_launch is L of the victim's bit 0 (s). The neighbours are launched on the
    same grid unless the ctl time of a lane bench aggressor's first edge is given.
    codes holds zqpd, zqpu and vref. The preamplifier offset is zero unless a knob sets it.
    """
    codes = dict(codes or {})
    for name in ("zqpd", "zqpu", "vref"):
        if name not in codes:
            raise SliceSimError(f"waveform needs the code {name}")
    bits = [_bit_string(victim_bits, "victim"), _bit_string(neighbour_bits_a, "neighbour a"),
            _bit_string(neighbour_bits_b, "neighbour b")]
    ui = params_value(params_path, "ui")
    launch_a = first_launch if aggressor_ctl_a is None else aggressor_launch(params_path, aggressor_ctl_a)
    launch_b = first_launch if aggressor_ctl_b is None else aggressor_launch(params_path, aggressor_ctl_b)
    if stop is None:
        stop = max(first_launch, launch_a, launch_b) + (max(map(len, bits)) + 8) * ui
    knobs.setdefault("pre_offset_mv", 0)

    folder = Path(folder)
    binary = _binary(folder, binary, rtl_dir)
    file = folder / "wave.txt"
    if file.exists():
        file.unlink()
    run(binary, params_path, folder, "wave", "wave.log", wave_file=file.resolve(), victim=bits[0],
        neighbour_a=bits[1], neighbour_b=bits[2], launch_victim_ps=f"{first_launch * 1e12:.4f}",
        launch_a_ps=f"{launch_a * 1e12:.4f}", launch_b_ps=f"{launch_b * 1e12:.4f}",
        stop_ps=f"{stop * 1e12:.4f}", zqpd=codes["zqpd"], zqpu=codes["zqpu"], vref=codes["vref"], **knobs)
    return read_wave(file)


def _bit_string(bits, name):
    text = "".join(str(int(b)) for b in bits) if not isinstance(bits, str) else bits
    if not text or set(text) - {"0", "1"}:
        raise SliceSimError(f"{name} bits must be a non-empty sequence of 0 and 1")
    return text


def read_wave(path):
    """Time (s) and value (V) columns written by render_wave."""
    path = Path(path)
    if not path.is_file():
        raise SliceSimError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "outp_outn"]:
        raise SliceSimError(f"{path}: header is not 'time outp_outn'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != 2 or not all(map(math.isfinite, row)):
            raise SliceSimError(f"{path}: line {number} is not two numbers: {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise SliceSimError(f"{path}: fewer than two points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SliceSimError(f"{path}: time is not increasing")
    return table[:, 0], table[:, 1]
