import math
import os
import resource
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lyspod.errors import MeasureError

KIT = "asap7"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float        # V
    temp: float       # C
    rscale: float
    cscale: float
    lscale: float
    wirescale: float
    folder: Path      # run folder, SIGNOFF_DIR
    header: Path      # models, .temp and .params
    netlist: Path     # the bench's cells


def _variable(environ, name):
    value = environ.get(name)
    if value is None or not value.strip():
        raise MeasureError(f"{name} is not set")
    return value.strip()


def _number(environ, name):
    value = _variable(environ, name)
    try:
        number = float(value)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {value!r}, not a number")
    return number


def corner_from_env(environ, limits_path):
    """The corner that the sign-off tool set for a command bench."""
    try:
        with open(limits_path, "rb") as file:
            limits = tomllib.load(file)
    except OSError as error:
        raise MeasureError(f"{limits_path}: cannot read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{limits_path}: not valid TOML ({error})")

    kit = limits.get("kit")
    if kit != KIT:
        raise MeasureError(f"{limits_path}: kit is {kit!r}, these benches need {KIT!r}")
    known = [corner.get("name") for corner in limits.get("corner", [])]
    name = _variable(environ, "SIGNOFF_CORNER")
    if name not in known:
        raise MeasureError(
            f"corner {name!r} is not in {limits_path} (has {', '.join(map(str, known))})")

    return Corner(
        name=name,
        process=_variable(environ, "SIGNOFF_PROCESS"),
        vdd=_number(environ, "SIGNOFF_VDD"),
        temp=_number(environ, "SIGNOFF_TEMP"),
        rscale=_number(environ, "SIGNOFF_RSCALE"),
        cscale=_number(environ, "SIGNOFF_CSCALE"),
        lscale=_number(environ, "SIGNOFF_LSCALE"),
        wirescale=_number(environ, "SIGNOFF_WIRESCALE"),
        folder=Path(_variable(environ, "SIGNOFF_DIR")),
        header=Path(_variable(environ, "SIGNOFF_HEADER")),
        netlist=Path(_variable(environ, "SIGNOFF_NETLIST")),
    )


def write_spiceinit(folder, environ=None):
    """Write the .spiceinit that every ngspice run in folder needs, and return its path."""
    environ = os.environ if environ is None else environ
    pdk_root = environ.get("PDK_ROOT") or "/opt/pdk"
    path = Path(folder) / ".spiceinit"
    path.write_text(
        "set num_threads=1\n"
        f"osdi {pdk_root}/asap7/models/osdi/bsimcmg.osdi\n")
    return path


def cpu_seconds():
    """User plus system time of this process and its finished children (s)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
