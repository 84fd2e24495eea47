#!/usr/bin/env python3
import argparse
import itertools
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lyspod import characterise, env, offsetbench, offsetcells, paramfile, slicesim  # noqa: E402

ROOT = offsetbench.ROOT
LIMITS = ROOT / "signoff" / "lyspodslice.limits.toml"
SEEDS = range(1, 21)


def say(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def sign_receivers():
    """The eight sign combinations of delvtrand on the preamplifier, even and odd sampler pairs.

    Each trains on its own DQ. The combination in which both offsets push every decision the
    same way (+15 mV on each Ninp) takes DQ 7, the lane's DQ.
    """
    combinations = sorted(itertools.product((1, -1), repeat=3), key=lambda signs: signs == (1, 1, 1))
    return [offsetbench.Receiver(name=offsetcells.sign_label(signs), dq=dq, shifts=offsetcells.pair_shifts(*signs))
            for dq, signs in enumerate(combinations)]


def mismatch_receivers(corner):
    cells = Path(corner.netlist).read_text()
    table = offsetcells.device_table(cells, offsetbench.FRONT.read_text())
    return [offsetbench.Receiver(name=f"seed{seed}", dq=index % slicesim.DQ,
                                 shifts=offsetcells.mismatch_shifts(seed, table))
            for index, seed in enumerate(SEEDS)]


def own_parameters(corner):
    """The model's parameter file from this run's characterisation at the corner, without the drift runs."""
    params = Path(characterise.characterise(corner, drift=False))
    paramfile.read(params, corner.name)
    return params


def deck_cpu(runs):
    """CPU seconds of the ngspice runs, with the rounds of each search summed."""
    total = {}
    for name, seconds in runs.items():
        deck = name.rsplit("_", 1)[0] if name.rsplit("_", 1)[-1].isdigit() else name
        total[deck] = total.get(deck, 0.0) + seconds
    return total


def groups(receivers):
    size = slicesim.DQ
    return [receivers[start:start + size] for start in range(0, len(receivers), size)]


def report(receivers, checks):
    say("nominal_zero_mv", checks["nominal_zero"] * 1e3)
    say("nominal_trim_zero_mv", checks["nominal_sampler"] * 1e3)
    say("common_mode_mv", checks["common_mode"] * 1e3)
    for receiver in receivers:
        name = receiver.name
        say(f"dq_{name}", receiver.dq, "{:d}")
        say(f"pre_offset_{name}_mv", receiver.pre_offset * 1e3)
        for sampler in offsetcells.SAMPLERS:
            say(f"samp_offset_{sampler}_{name}_mv", receiver.samp_offset[sampler] * 1e3)
        say(f"vref_code_{name}", receiver.codes["vref"], "{:d}")
        say(f"trim_even_{name}", receiver.codes["trim_even"], "{:d}")
        say(f"trim_odd_{name}", receiver.codes["trim_odd"], "{:d}")
        say(f"vref_{name}_mv", receiver.vref * 1e3)
        say(f"output_cm_{name}_mv", receiver.common_mode * 1e3)
        for sampler in offsetcells.SAMPLERS:
            say(f"sampler_threshold_{sampler}_{name}_mv", receiver.thresholds[sampler] * 1e3)
            say(f"pad_threshold_{sampler}_{name}_mv", receiver.pad_thresholds[sampler] * 1e3)
            say(f"model_pad_threshold_{sampler}_{name}_mv", receiver.model_thresholds[sampler] * 1e3)
            say(f"eye_centre_{sampler}_{name}_mv", receiver.centres[sampler] * 1e3)
            say(f"eye_height_{sampler}_{name}_mv", receiver.eye_heights[sampler] * 1e3)
            say(f"model_residual_{sampler}_{name}_mv", receiver.model_residuals[sampler] * 1e3)
            say(f"residual_{sampler}_{name}_mv", receiver.residuals[sampler] * 1e3)
        say(f"residual_{name}_mv", receiver.residual * 1e3)


def main():
    parser = argparse.ArgumentParser(prog="benches/offset.py")
    parser.add_argument("--mismatch", action="store_true", help="seeded delvtrand on every receiver device")
    args = parser.parse_args()
    corner = env.corner_from_env(os.environ, LIMITS)
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)

    # MODEL PARAMETERS FROM THIS RUN
    start = cpu_seconds()
    params = own_parameters(corner)
    say("characterise_cpu_s", cpu_seconds() - start)

    note(f"the model's parameters come from this run's own characterisation at {corner.name} ({params.name}, "
         "drift runs left out), and its receiver offsets from the offset decks below")
    note(f"eye centre: the model adds a pad shift of -{offsetbench.SHIFT_SPAN * 1e3:g} to "
         f"+{offsetbench.SHIFT_SPAN * 1e3:g} mV to every DQ at the trained codes, {offsetbench.CAPTURE_BITS} PRBS "
         "bits a DQ at each step; each sampler's eye closes on its ones and on its zeros at two shifts, at its "
         "trained instant and threshold, and the centre is the pad level halfway between them, counted from "
         "the pad level of the model's threshold")
    note("residual: transistor pad threshold of each sampler at its trained trim, less that eye centre")
    note("each receiver trains on its own DQ of the model (dq_ figures); the check is static, so the DQ enters "
         "only through its codes and its eye")
    if args.mismatch:
        receivers = mismatch_receivers(corner)
        note(f"mismatch: seeds {SEEDS.start} to {SEEDS.stop - 1}, numpy default_rng, delvtrand of every device of "
             f"rx_bias, rx_preamp, rx_front and both rx_sampler, sigma {offsetcells.SIGMA_FIN * 1e3:.3f} mV / "
             f"sqrt(nfin), preamplifier pair {offsetcells.PAIR_SIGMA * 1e3:.3f} mV a device")
    else:
        receivers = sign_receivers()
        note("sign labels: preamplifier, even and odd sampler, p for delvtrand +15 mV on Ninp, n for -15 mV")

    # OFFSETS ON TRANSISTORS
    start = cpu_seconds()
    bracket = offsetbench.MISMATCH_BRACKET if args.mismatch else offsetbench.ZERO_BRACKET
    model, work, checks = offsetbench.measure_offsets(corner, folder / "offsets", receivers, params, bracket)
    say("offsets_cpu_s", cpu_seconds() - start)

    # CODES FROM THE LOGIC ON THE MODEL
    start = cpu_seconds()
    binary = slicesim.build(folder / "model")
    say("build_cpu_s", cpu_seconds() - start)
    start = cpu_seconds()
    for index, group in enumerate(groups(receivers)):
        took = offsetbench.train(binary, params, folder / "model" / f"train{index}", group)
        say(f"train_time_us_{index}", took)
    say("train_cpu_s", cpu_seconds() - start)

    # RECEIVERS ON TRANSISTORS AT THE TRAINED CODES
    start = cpu_seconds()
    offsetbench.check_receivers(corner, folder / "offsets", work, model, receivers)
    say("receivers_cpu_s", cpu_seconds() - start)

    report(receivers, checks)
    for deck, seconds in deck_cpu(work.runner.cpu).items():
        say(f"deck_{deck}_cpu_s", seconds)
    worst, value = offsetcells.worst_case({receiver.name: receiver.residual for receiver in receivers})
    note(f"worst: {worst}")
    if args.mismatch:
        mean, deviation, _ = offsetcells.spread([receiver.residual for receiver in receivers])
        say("residual_mean_mv", mean * 1e3)
        say("residual_std_mv", deviation * 1e3)
        say("worst_seed", int(worst[4:]), "{:d}")
    say("residual_mv", value * 1e3)
    say("cpu_minutes", cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except Exception as problem:
        print(f"offset: {type(problem).__name__}: {problem}", file=sys.stderr)
        sys.exit(1)
