#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lyspod import env, slicesim

LIMITS = slicesim.ROOT / "signoff" / "lyspodslice.limits.toml"
CONFIG = slicesim.ROOT / "signoff" / "lyspodslice.toml"
DQ_FIELDS = ("latency", "vref", "delay", "trim_even", "trim_odd")


def say(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def drift_corners(config=CONFIG):
    """Corners of the rows that judge a drift figure of this bench (a row without corners holds at
    every corner). The drift runs of the characterisation and the drifted idle exits run only there."""
    import tomllib
    rows, corners, files, seen = [], [], [Path(config)], set()
    while files:
        path = files.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as file:
                data = tomllib.load(file)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise slicesim.SliceSimError(f"{path}: cannot read ({error})") from None
        include = data.get("include", [])
        files += [slicesim.ROOT / name for name in ([include] if isinstance(include, str) else include)]
        rows += data.get("spec", [])
        corners += [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise slicesim.SliceSimError(f"{config}: no corners")
    found = set()
    for row in rows:
        if row.get("figure") in {f"model.{name}" for name in slicesim.DRIFT_FIGURES}:
            found.update(row.get("corners", corners))
    return found


def parameters(corner, given, drift):
    """The corner's parameter file, made by the characterisation decks unless one is given."""
    if given:
        return Path(given)
    try:
        from lyspod import characterise
    except ImportError as error:
        raise slicesim.SliceSimError(f"lyspod.characterise cannot be imported ({error})") from None
    return characterise.characterise(corner, drift=drift)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/model.py")
    parser.add_argument("--params", help="use this parameter file instead of characterising (development runs)")
    parser.add_argument("--rtl-dir", help="logic sources (development runs)")
    args = parser.parse_args(argv)

    corner = env.corner_from_env(os.environ, LIMITS)
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    drift = corner.name in drift_corners()
    params = parameters(corner, args.params, drift)
    if slicesim.params_corner(params) != corner.name:
        raise slicesim.SliceSimError(f"{params} is written at another corner than {corner.name}")

    # MODEL AND LOGIC
    start = env.cpu_seconds()
    binary = slicesim.build(folder / "model", args.rtl_dir)
    built = env.cpu_seconds()
    figures = slicesim.model_figures(params, folder / "model", binary=binary, drift=drift)
    done = env.cpu_seconds()

    codes = figures["codes"]
    for name in ("zqpd", "zqpu", "gate_open", "rx_latency"):
        say(name, codes[name], "{:d}")
    for field in DQ_FIELDS:
        for k, value in enumerate(codes[field]):
            say(f"{field}_dq{k}", value, "{:d}")
    for name in slicesim.STATUS:
        say(name, codes[name], "{:d}")
    say("train_time_us", figures["train_time_us"])
    say("prbs_bits", figures["prbs_bits"], "{:.0f}")
    say("prbs_errors", figures["prbs_errors"], "{:.0f}")
    say("margin_ui", figures["margin_ui"])
    for k in range(slicesim.DQ):
        say(f"margin_dq{k}_ui", figures[f"margin_dq{k}_ui"])
        say(f"window_dq{k}_codes", figures[f"window_dq{k}_codes"], "{:.0f}")
    say("eye_height_pad_mv", figures["eye_height_pad_mv"])
    say("capture_slack_ps", figures["capture_slack_ps"])
    say("idle_exit_errors", figures["idle_exit_errors"], "{:.0f}")
    say("idle_codes_kept", figures["idle_codes_kept"], "{:.0f}")
    if drift:
        say("idle_exit_errors_drift", figures["idle_exit_errors_drift"], "{:.0f}")
        for name in ("margin_after_drift_colder_ui", "margin_after_drift_hotter_ui", "margin_after_drift_ui"):
            say(name, figures[name])
    else:
        print(f"drift: not run at {corner.name}, where no row judges a drift figure", flush=True)
    say("build_cpu_s", built - start)
    say("model_cpu_s", done - start)
    say("cpu_minutes", env.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except Exception as problem:
        print(f"model: {type(problem).__name__}: {problem}", file=sys.stderr)
        sys.exit(1)
