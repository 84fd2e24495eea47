import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lyspod.txstim import (TxStimError, crossings, energy_per_bit, latch_margin,  # noqa: E402
                           read_serial, tx_stimulus)
from lyspod import env  # noqa: E402
from lyspod.txvectors import make_vectors  # noqa: E402

WORDS = 3          # six cycles: one to start the clocks, five (40 bits) compared
SEED = 93
START = 200e-12
STOP = START + 7.2e-9
PERIOD = 1e-9
ZQ_CODE = 40

# latch instance, data net, clock net of its ck pin
LATCHES = [
    ("qc1m", "ck1", "xdut.ck2p"), ("qc1s", "xdut.qc1m", "xdut.ck2n"),
    ("qc2m", "ck2", "xdut.ck4p"), ("qc2s", "xdut.qc2m", "xdut.ck4n"),
    ("hold4", "d4", "xdut.qc1p"), ("hold6", "d6", "xdut.qc1p"),
    ("hold5", "d5", "xdut.qc1p"), ("hold7", "d7", "xdut.qc1p"),
    ("hold26", "xdut.s26", "xdut.qc2n"), ("hold37", "xdut.s37", "xdut.qc2n"),
    ("holdeven", "xdut.even", "xdut.ck4n"), ("holdodd", "xdut.odd", "xdut.ck4n"),
    ("delayodd", "xdut.ho", "xdut.ck4p"),
]
BUFFERS = ("ck2", "ck4", "qc1", "qc2")


def deck(header, netlist, stimulus, probes, data_file):
    zq_sources = "\n".join(f"Vzq{k} zq{k} 0 {{vdd*{(ZQ_CODE >> k) & 1}}}" for k in range(6))
    return f"""ser_mux8 PRBS into the driver pre-drivers
.include {header}
.include {netlist}
.include {ROOT / "spice" / "ser_mux8.sp"}
.include {ROOT / "spice" / "drv_pod.sp"}

* A kit BUFx2 held low makes Newton iterate on picoamp currents at the default abstol,
* which slows the run about twentyfold. 0.1 nA is far below any current that matters here.
.options abstol=1e-10

* SUPPLIES
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Vdrv vdrv 0 {{vdd}}
Vterm vterm 0 {{vdd}}

* STIMULUS
{chr(10).join(stimulus)}

* SERIALISER
Xdut d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck2 ck4 q vdd 0 ser_mux8

* LOAD
* q drives the five drv_segment pre-driver inputs of drv_pod, at a mid code into a bench termination.
Voe oe 0 {{vdd}}
{zq_sources}
Xdrv q oe zq0 zq1 zq2 zq3 zq4 zq5 pad vdrv 0 drv_pod
Rterm pad vterm 60
Cpad pad 0 {{150f*cscale}}

.tran 1p {STOP * 1e12:.0f}p
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} {" ".join(probes)}
.endc
.end
"""


def fail(message):
    print(f"tb_ser_mux8: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    env.write_spiceinit(folder)

    cycles, serial = make_vectors(folder / "vectors", WORDS, SEED)
    if [bit for cycle in cycles for bit in cycle] != serial:
        fail("the half-words do not carry the serial sequence")
    stimulus, _ = tx_stimulus(cycles, START, "vbench")

    probes = ["v(q)", "v(ck1)", "i(vdd)"]
    for name in BUFFERS:
        probes += [f"v(xdut.{name}p)", f"v(xdut.{name}n)"]
    for _, data, clock in LATCHES:
        probes += [f"v({data})", f"v({clock})"]
    data_file = folder / "tb_ser_mux8.data"
    deck_file = folder / "tb_ser_mux8.sp"
    log_file = folder / "tb_ser_mux8.log"
    deck_file.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              stimulus, probes, data_file))
    if data_file.exists():
        data_file.unlink()
    result = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=folder,
                            capture_output=True, text=True)
    log_file.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data_file.exists():
        fail(f"ngspice failed with code {result.returncode}, see {log_file}")

    table = np.loadtxt(data_file, skiprows=1)
    columns = {name: index for index, name in enumerate(data_file.read_text().split("\n", 1)[0].split())}
    time = table[:, 0]
    if time[-1] < STOP * 0.999:
        fail(f"the run stopped at {time[-1]:.4g} s of {STOP:.4g} s")

    def wave(name):
        return table[:, columns[name]]

    level = vdd / 2
    settled = START + PERIOD

    # BITS, LATENCY AND WIDTHS
    edge_at, direction = crossings(time, wave("v(ck1)"), level)
    launch = edge_at[direction > 0]
    window = time >= launch[1]
    try:
        serial_result = read_serial(time[window], wave("v(q)")[window], level, launch[1:], cycles[1:])
    except TxStimError as error:
        fail(f"output could not be read: {error}")

    # CLOCK BUFFER SKEW
    skew = 0.0
    for name in BUFFERS:
        true_at, true_dir = crossings(time, wave(f"v(xdut.{name}p)"), level)
        comp_at, _ = crossings(time, wave(f"v(xdut.{name}n)"), level)
        for at in true_at[true_at > settled]:
            skew = max(skew, np.min(np.abs(comp_at - at)))

    # LATCH TIMING
    setup, hold = np.inf, np.inf
    for _, data, clock in LATCHES:
        latch_setup, latch_hold = latch_margin(time, wave(f"v({data})"), wave(f"v({clock})"),
                                               level, after=settled)
        setup, hold = min(setup, latch_setup), min(hold, latch_hold)

    # ENERGY
    first = launch[1] + serial_result["latency"] - 0.5 * 125e-12
    energy = energy_per_bit(time, -wave("i(vdd)"), vdd, first, first + 5 * PERIOD, 40)

    print(f"latency_ps = {serial_result['latency'] * 1e12:.2f}")
    print(f"wrong_bits = {serial_result['wrong_bits']}")
    print(f"bits = {serial_result['bits']}")
    print(f"evenodd_ps = {serial_result['width_error'] * 1e12:.2f}")
    print(f"risefall_ps = {serial_result['rise_fall'] * 1e12:.2f}")
    print(f"clkbuf_skew_ps = {skew * 1e12:.2f}")
    print(f"latch_setup_ps = {setup * 1e12:.2f}")
    print(f"latch_hold_ps = {hold * 1e12:.2f}")
    print(f"energy_fj_per_bit = {energy * 1e15:.2f}")


if __name__ == "__main__":
    main()
