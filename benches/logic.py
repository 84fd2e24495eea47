#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lyspod import slicesim

PARAMS = slicesim.ROOT / "model" / "params"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# A shorter read training for the cases that only need a trained slice: four-word bursts and
# two Vref codes (70 and 78) in the coarse grid. Cases that compare two trainings use the full
# one, because a four-word burst holds only half the PRBS7 period and the Vref edges then move
# with the part of the pattern each burst carries.
QUICK = {"quick_training": True}

# Strobe tap skew added per DQ index for the skew cases, and bench strobe shifts that move the static
# preamble across one gate step (1 UI) for the gate placement cases.
SKEW_PS = 17
STROBE_SHIFTS_PS = [31, 62, 94]

# Every strobe tap moved against the data, and the taps' spread about the first one doubled, for the
# read training cases at the fastest and the slowest corner.
TAP_SHIFTS_PS = [-40, -20, 20, 40]
PHASE_CORNERS = ["ff_cold", "ss_cold"]

# Idle requested while the sequencer is in each step of the whole sequence, then the sequence requested
# with idle in one write and while asleep.
IDLE_ENTRY_CASES = ["idle_in_zq", "idle_in_offset", "idle_in_gate", "idle_in_read", "idle_with_request",
                    "request_asleep"]

# Every flop starts from a random value, so that a flop that lost its clear shows up. The seed of a case is
# fixed by its place in the list.
FIRST_SEED = 101


def cases(params_dir):
    """(name, parameter file, plusargs) of every case."""
    files = {corner: Path(params_dir) / f"{corner}.txt" for corner in CORNERS}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise slicesim.SliceSimError(f"no parameter file {missing[0]}")
    slowest = max(CORNERS, key=lambda corner: slicesim.params_value(files[corner], "vref_tau"))
    listed = [(f"zq_{corner}", files[corner], {"case": "zq"}) for corner in CORNERS]
    listed += [
        ("zq_open", files["tt"], {"case": "zq_open"}),
        ("offset", files["tt"], {"case": "offset", "offset_spread": True}),
        ("trim_rail", files["tt"], {"case": "trim_rail"}),
        ("read_first", files["tt"], {"case": "read_first", **QUICK}),
        ("read_last", files["tt"], {"case": "read_last", **QUICK}),
        ("stuck", files["tt"], {"case": "stuck", **QUICK}),
        *[(f"gate_{corner}", files[corner], {"case": "gate", **QUICK}) for corner in CORNERS],
        *[(f"gate_skew_{corner}", files[corner], {"case": "gate", "tap_skew_ps": SKEW_PS, **QUICK})
          for corner in CORNERS],
        *[(f"gate_shift_{shift}", files["tt"], {"case": "gate", "strobe_extra_ps": shift, **QUICK})
          for shift in STROBE_SHIFTS_PS],
        ("idle", files["tt"], {"case": "idle", **QUICK}),
        (f"slow_vref_{slowest}", files[slowest], {"case": "slow_vref"}),
        ("read_twice", files["tt"], {"case": "read_twice"}),
        ("timeout", files["tt"], {"case": "timeout"}),
        *[(f"phase_{corner}_{shift}", files[corner], {"case": "phase", "tap_shift_ps": shift, **QUICK})
          for corner in PHASE_CORNERS for shift in TAP_SHIFTS_PS],
        *[(f"phase_{corner}_spread", files[corner], {"case": "phase", "tap_spread_scale": 2, **QUICK})
          for corner in PHASE_CORNERS],
        *[(name, files["tt"], {"case": name, **QUICK}) for name in IDLE_ENTRY_CASES],
    ]
    return listed


def run_case(binary, folder, name, params, knobs, seed):
    try:
        text = slicesim.run(binary, params, folder / name, "case", "case.log", random_seed=seed, **knobs)
        figures = slicesim.parse_figures(text, ["checks_failed"])
        misses = [line.split(":", 1)[1].strip() for line in text.splitlines()
                  if line.startswith("check failed:")]
        return name, int(figures["checks_failed"]), misses
    except slicesim.SliceSimError as error:
        return name, 1, [f"run failed: {error}".splitlines()[0]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/logic.py")
    parser.add_argument("--params-dir", default=str(PARAMS),
                        help="folder of <corner>.txt parameter files (development runs)")
    parser.add_argument("--rtl-dir", help="logic sources (development runs)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or slicesim.ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    listed = cases(args.params_dir)

    binary = slicesim.build(folder / "build", args.rtl_dir, cases=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda numbered: run_case(binary, folder, *numbered[1], FIRST_SEED + numbered[0]),
                                enumerate(listed)))

    failures = 0
    for name, failed, misses in results:
        print(f"case {name}: {'pass' if failed == 0 else 'FAIL'}", flush=True)
        for miss in misses:
            print(f"  {miss}", flush=True)
        failures += failed
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")


if __name__ == "__main__":
    try:
        main()
    except Exception as problem:
        print(f"logic: {type(problem).__name__}: {problem}", file=sys.stderr)
        sys.exit(1)
