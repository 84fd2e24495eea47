#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lyspod import delaybench, delaystats, env  # noqa: E402
from lyspod.errors import MeasureError  # noqa: E402

LIMITS = delaybench.ROOT / "signoff" / "lyspodslice.limits.toml"


def say(name, value):
    print(f"{name} = {value:.4g}", flush=True)


def main():
    corner = env.corner_from_env(os.environ, LIMITS)
    folder = Path(corner.folder)
    figures = delaybench.measure(corner, folder)

    table = folder / "delay_table.txt"
    rows = [(code, rise * 1e12, fall * 1e12)
            for code, (rise, fall) in enumerate(zip(figures["rise"], figures["fall"]))]
    table.write_text(delaystats.format_table(rows))
    stats = delaystats.statistics(delaystats.parse_table(table.read_text()))

    for name in ("step_ps", "min_step_ps", "range_ps", "mean_step_ps"):
        say(name, stats[name])
    say("duty_error_ps", figures["duty_error"] * 1e12)
    for clock in ("clk", "clkb"):
        high = figures[f"{clock}_high"] * 1e12
        say(f"{clock}_high_min_ps", high.min())
        say(f"{clock}_high_max_ps", high.max())
    # even and odd sampling instants: clk rises a strobe fall and clkb a strobe rise after
    worst, low, high = delaystats.phase_error(figures["clk_rise"], figures["clkb_rise"])
    say("phase_error_ps", worst * 1e12)
    say("phase_error_min_ps", low * 1e12)
    say("phase_error_max_ps", high * 1e12)
    say("first_pulse_loss_ps", figures["first_pulse_loss"] * 1e12)
    say("receiver_high_ps", figures["receiver_high"] * 1e12)
    say("tap_high_ps", figures["tap_high"] * 1e12)
    print(f"termination_code = {figures['termination_code']:d}", flush=True)
    for (clock, sense), value in sorted(figures["code0_from_spine"].items()):
        say(f"code0_{clock}_{'rise' if sense > 0 else 'fall'}_ps", value * 1e12)
    say("cpu_minutes", env.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"delay: {error}", file=sys.stderr)
        sys.exit(1)
