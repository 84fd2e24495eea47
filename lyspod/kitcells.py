import os
import re
from pathlib import Path


class KitCellError(RuntimeError):
    pass


def kit_cdl(environ=None):
    environ = os.environ if environ is None else environ
    path = Path(environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_L.cdl"
    if not path.is_file():
        raise KitCellError(f"kit netlist not found: {path}")
    return path


def bench_cells(names, prefix="bench_", cdl=None):
    """Kit cells as plain transistor netlists for bench drivers, renamed with `prefix`.

    The kit's CDL has the cells' transistors without their layout parasitics.
    The drivers of bench clocks and data use it, because the parasitic views
    of the buffers slow the lane's transient about fourfold. Ports keep the
    order of the kit's SPICE view (VSS VDD inputs outputs).
    """
    text = Path(cdl or kit_cdl()).read_text().splitlines()
    wanted = set(names)
    found = {}
    current = None
    for line in text:
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            current = words[1] if words[1] in wanted else None
            if current:
                found[current] = {"ports": words[2:], "body": []}
            continue
        if words and words[0].upper() == ".ENDS":
            current = None
            continue
        if current and line.startswith("M"):
            device = re.sub(r"\s[wW]=\S+", "", "N" + line)
            found[current]["body"].append(device)

    missing = wanted - set(found)
    if missing:
        raise KitCellError(f"cells not in the kit netlist: {sorted(missing)}")

    lines = []
    for name in names:
        ports = found[name]["ports"]
        supplies = [port for port in ("VSS", "VDD") if port in ports]
        if len(supplies) != 2 or not found[name]["body"]:
            raise KitCellError(f"{name}: unexpected ports or no transistors in the kit netlist")
        order = supplies + [port for port in ports if port not in supplies]
        lines.append(f".subckt {prefix}{name} " + " ".join(order))
        lines += found[name]["body"]
        lines.append(f".ends {prefix}{name}")
    return "\n".join(lines) + "\n"
