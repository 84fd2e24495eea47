import os
import resource
import sys
from collections.abc import Mapping
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lyspod import env, zqcells  # noqa: E402
from lyspod.errors import MeasureError  # noqa: E402
from lyspod.zqsearch import ZqSearchError  # noqa: E402

LIMITS = ROOT / "signoff" / "lyspodslice.limits.toml"


class ZqBenchError(RuntimeError):
    pass


def logic_codes(params_path, folder):
    """zqpu and zqpd from the logic's ZQ sequencer on the model."""
    try:
        from lyspod import slicesim
    except ImportError as error:
        raise ZqBenchError(f"lyspod.slicesim cannot be imported ({error}), so the logic cannot "
                           f"calibrate on the model and the bench has no codes to measure")
    result = slicesim.run_zq(str(params_path), str(folder))
    if not isinstance(result, Mapping):
        raise ZqBenchError(f"run_zq returned {result!r}, not a mapping of codes")

    codes = {}
    for name in ("zqpu", "zqpd"):
        if name not in result:
            raise ZqBenchError(f"run_zq returned {result!r}, which has no {name}")
        value = result[name]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 63:
            raise ZqBenchError(f"run_zq gave {name} = {value!r}, not a code from 0 to 63")
        codes[name] = value
    if result.get("zq_fail"):
        raise ZqBenchError(f"the logic flagged zq_fail (codes {codes})")
    return codes


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = env.corner_from_env(os.environ, LIMITS)
    folder = Path(corner.folder)

    # CHARACTERISATION
    items, tables, offsets = zqcells.characterise(corner, folder / "char")
    params = zqcells.write_parameters(folder / "zq_params.txt", corner, items, "benches/zq.py")
    show("zq_vmid", tables["zq_vmid"])
    show("zqcmp_offset_swap0_mv", offsets["offset_swap0"] * 1e3)
    show("zqcmp_offset_swap1_mv", offsets["offset_swap1"] * 1e3)
    show("char_cpu_s", child_cpu())

    # CODES FROM THE LOGIC
    codes = logic_codes(params, folder / "logic")
    show("zqpu", codes["zqpu"])
    show("zqpd", codes["zqpd"])
    show("rrep_pu_at_code", tables["rrep_pu"][codes["zqpu"]])
    show("rrep_pd_at_code", tables["rrep_pd"][codes["zqpd"]])

    # TRANSISTORS AT THOSE CODES
    before = child_cpu()
    impedance = zqcells.measure_impedance(corner, folder / "impedance", codes["zqpd"], codes["zqpu"])
    for name in ("driver_ohm", "driver_ohm_min", "driver_ohm_max", "odt_ohm", "odt_ohm_min", "odt_ohm_max"):
        show(name, impedance[name])
    show("impedance_cpu_s", child_cpu() - before)
    show("cpu_minutes", env.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (ZqBenchError, ZqSearchError, MeasureError) as error:
        print(f"zq failed: {error}", file=sys.stderr)
        sys.exit(1)
