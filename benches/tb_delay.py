import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lyspod import delaystats, dlycode, env  # noqa: E402

HALF_PERIOD = 125e-12  # 4 GHz strobe
EDGE = 20e-12
SETTLE = 100e-12  # selects move, then the line settles before the burst
BURST_EDGES = 3  # the first edge warms the floating plates, the next two are measured
MARGIN = 80e-12
INVERTING = True  # 55 inverting stages from a to y
LAST = dlycode.CODES - 1


def fail(message):
    print(f"tb_delay: {message}", file=sys.stderr)
    sys.exit(1)


def deck(title, body, tstop, data):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/spice/dly_line.sp

* The supply net must not be named like the vdd parameter, because ngspice replaces such a
* node beyond about the hundredth node of the line's instance with the parameter's value.
Vsupply vsupply 0 {{vdd}}
{body}
Xdrv 0 vsupply in a INVx1_ASAP7_75t_L

* STAND-IN FOR CLK_SPLIT
Xload2 0 vsupply y z2 INVx2_ASAP7_75t_L
Xload1a 0 vsupply y z1a INVx1_ASAP7_75t_L
Xload1b 0 vsupply y z1b INVx1_ASAP7_75t_L

* The off switches leave the load plates held by leakage alone, so every node gets a
* 1 TOhm path to ground, as in the lane deck.
.options rshunt=1e12
.tran 2p {tstop:.6g}
.control
run
wrdata {data} v(a) v(y)
.endc
.end
"""


def select_sources(codes, starts):
    # Each select is a PWL that changes only where the decoded level changes.
    levels = [dlycode.selects(code) for code in codes]
    lines = []
    for port in dlycode.ports():
        points = [(0.0, levels[0][port])]
        for k in range(1, len(codes)):
            if levels[k][port] != levels[k - 1][port]:
                points.append((starts[k], levels[k - 1][port]))
                points.append((starts[k] + EDGE, levels[k][port]))
        text = " ".join(f"{t:.6g} {{vdd*{v}}}" for t, v in points)
        lines.append(f"Vs_{port} {port} 0 pwl({text})")
    ports = " ".join(dlycode.ports())
    lines.append(f"Xline a y {ports} vsupply 0 dly_line")
    return lines


def burst_source(bursts):
    # The input idles high, so the line input idles low. With the line input
    # idling high at code 0, the ss_cold operating point fails (NaN) in this
    # deck. An odd burst leaves the input at the other level, so slots
    # alternate between starting high and starting low.
    level = 1
    points = [(0.0, level)]
    for start in bursts:
        for k in range(BURST_EDGES):
            t = start + k * HALF_PERIOD
            points.append((t, level))
            level = 1 - level
            points.append((t + EDGE, level))
    text = " ".join(f"{t:.6g} {{vdd*{v}}}" for t, v in points)
    return f"Vin in 0 pwl({text})"


def run(name, text, tstop):
    directory = Path(os.environ["SIGNOFF_DIR"])
    (directory / f"{name}.sp").write_text(text)
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                            stdout=open(directory / f"{name}.log", "w"), stderr=subprocess.STDOUT)


def finish(name, process, tstop):
    directory = Path(os.environ["SIGNOFF_DIR"])
    code = process.wait()
    log = (directory / f"{name}.log").read_text(errors="replace")
    if code != 0:
        fail(f"{name}: ngspice exited with {code}")
    for bad in ("aborted", "Timestep too small", "singular matrix", "Error"):
        if bad in log:
            fail(f"{name}: '{bad}' in {name}.log")
    data = directory / f"{name}.dat"
    if not data.exists():
        fail(f"{name}: no waveform written")
    wave = np.loadtxt(data)
    # An aborted transient can still exit 0, so check that it reached the end.
    if wave.ndim != 2 or wave[-1, 0] < tstop - 2e-12:
        fail(f"{name}: transient stopped early")
    return wave


def edges(wave, vdd):
    return (delaystats.crossings(wave[:, 0], wave[:, 1], vdd / 2),
            delaystats.crossings(wave[:, 0], wave[:, 3], vdd / 2))


def probe(vdd):
    # PROBE THE END CODES TO SIZE THE SLOTS
    bounds = {}
    for code in (0, LAST):
        name = f"probe{code}"
        tstop = 3.2e-9
        body = "\n".join(select_sources([code], [0.0])) + "\n" + burst_source([SETTLE])
        bounds[code] = (name, run(name, deck(f"tb_delay probe at code {code}", body, tstop, f"{name}.dat"), tstop), tstop)
    delay = {}
    for code, (name, process, tstop) in bounds.items():
        inputs, outputs = edges(finish(name, process, tstop), vdd)
        try:
            pairs = delaystats.slot_delays(inputs, outputs, INVERTING)
        except ValueError as error:
            fail(f"{name}: {error}")
        delay[code] = max(max(pairs[1]), max(pairs[-1]))
    return delay


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    directory = Path(os.environ["SIGNOFF_DIR"])
    env.write_spiceinit(directory)

    delay = probe(vdd)

    # SLOT PLAN
    burst = (BURST_EDGES - 1) * HALF_PERIOD + EDGE
    lengths = []
    for code in range(dlycode.CODES):
        expected = delay[0] + (delay[LAST] - delay[0]) * code / LAST
        lengths.append(SETTLE + burst + 1.15 * expected + MARGIN)
    split = int(np.searchsorted(np.cumsum(lengths), sum(lengths) / 2))
    chunks = [list(range(0, split)), list(range(split, dlycode.CODES))]

    # TWO RUNS IN PARALLEL
    # Each run opens with an unmeasured slot at its first code, because the
    # floating plates take a few strobe cycles to leave their idle charge.
    jobs = []
    for index, codes in enumerate(chunks):
        slots = [codes[0]] + codes
        starts = [0.0]
        for code in slots[:-1]:
            starts.append(starts[-1] + lengths[code])
        tstop = starts[-1] + lengths[slots[-1]]
        body = "\n".join(select_sources(slots, starts)) + "\n" + burst_source([s + SETTLE for s in starts])
        name = f"sweep{index}"
        process = run(name, deck(f"tb_delay codes {codes[0]} to {codes[-1]}", body, tstop, f"{name}.dat"), tstop)
        jobs.append((name, process, tstop, codes, starts[1:]))

    rows = []
    for name, process, tstop, codes, starts in jobs:
        inputs, outputs = edges(finish(name, process, tstop), vdd)
        for code, start in zip(codes, starts):
            stop = start + lengths[code]
            try:
                pairs = delaystats.slot_delays(delaystats.edges_between(inputs, start, stop),
                                               delaystats.edges_between(outputs, start, stop), INVERTING)
            except ValueError as error:
                fail(f"code {code}: {error}")
            if len(pairs[1]) + len(pairs[-1]) != BURST_EDGES:
                fail(f"code {code}: {len(pairs[1]) + len(pairs[-1])} input edges in the slot")
            rows.append((code, pairs[1][-1] * 1e12, pairs[-1][-1] * 1e12))

    table = directory / "delay_table.txt"
    table.write_text(delaystats.format_table(rows))
    figures = delaystats.statistics(delaystats.parse_table(table.read_text()))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
