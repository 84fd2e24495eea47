#!/usr/bin/env python3
import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lyspod import slicesim

SHORT_BITS = 4096
LONG_BITS = 131072


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/model_speed.py")
    parser.add_argument("--params", default=str(slicesim.ROOT / "model" / "params" / "tt.txt"))
    parser.add_argument("--folder", default=str(slicesim.ROOT / "build" / "model_speed"))
    parser.add_argument("--binary", help="an existing tb_slice build")
    parser.add_argument("--rtl-dir", help="logic sources")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    binary = args.binary or slicesim.build(folder, args.rtl_dir)
    counted = {}
    for bits in (SHORT_BITS, LONG_BITS):
        before = child_cpu()
        text = slicesim.run(binary, args.params, folder / f"run_{bits}", "speed", "speed.log", prbs_bits=bits)
        figures = slicesim.parse_figures(text, ["speed_bits", "sim_time_us"])
        counted[bits] = (figures["speed_bits"], child_cpu() - before, figures["sim_time_us"])
        print(f"prbs_bits_per_dq {bits}: {figures['speed_bits']:.0f} bits on 8 DQ, "
              f"{counted[bits][1]:.2f} CPU s, {figures['sim_time_us']:.1f} us simulated", flush=True)

    # the difference of the two runs leaves the build-free start-up and the training out
    bits = counted[LONG_BITS][0] - counted[SHORT_BITS][0]
    seconds = counted[LONG_BITS][1] - counted[SHORT_BITS][1]
    simulated = counted[LONG_BITS][2] - counted[SHORT_BITS][2]
    if bits <= 0 or seconds <= 0:
        raise slicesim.SliceSimError("the longer run did not take longer")
    print(f"bits_per_cpu_s = {bits / seconds:.4g}")
    print(f"sim_us_per_cpu_s = {simulated / seconds:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as problem:
        print(f"model_speed: {type(problem).__name__}: {problem}", file=sys.stderr)
        sys.exit(1)
