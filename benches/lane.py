#!/usr/bin/env python3
import argparse
import dataclasses
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from lyspod import bits, characterise, env, lane, offsetbench, offsetcells, slicesim, zqsearch

LIMITS = lane.ROOT / "signoff" / "lyspodslice.limits.toml"
LANE_DQ = 7                     # the far tap of the spine
AGGRESSOR_EDGE = 10e-12         # pod_source control edge ahead of its pad's mid-swing
GATE_GUESS = 2
SER_GUESS = 100e-12
ZQ_LEVELS = ["spice/drv_pod.sp", "spice/odt_pu.sp"]
STARTUP_BITS = 28               # the static preamble and the first strobe edges at the samplers
LANE_SIGNS = (1, 1, 1)          # delvtrand signs on the preamplifier, even and odd sampler pairs


def say(name, value):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {value:d}", flush=True)
    else:
        print(f"{name} = {value:.4g}", flush=True)


class Steps:
    """CPU time of each step of the bench, printed as cpu_STEP_s."""

    def __init__(self):
        self.last = env.cpu_seconds()

    def done(self, step):
        now = env.cpu_seconds()
        say(f"cpu_{step}_s", now - self.last)
        self.last = now


def vref_code(pad_high, pad_low, vdd):
    middle = 0.5 * (pad_high + pad_low) / vdd
    code = round((middle - lane.LADDER_LOW) / (lane.LADDER_HIGH - lane.LADDER_LOW) * 127)
    if not 0 < code < 127:
        raise lane.LaneError(f"Vref code {code} for a midpoint of {middle:.3f} VDD is at a ladder end")
    return code


def impedance_codes(corner, folder):
    return zqsearch.search(corner.header, corner.netlist, [str(lane.ROOT / p) for p in ZQ_LEVELS], folder / "zq")


def trained_corner(corner, folder, condition):
    """The corner moved to the temperature and supply given as 'TEMP,VDD', where the logic trained."""
    try:
        temp, vdd = (float(part) for part in condition.split(","))
    except ValueError:
        raise lane.LaneError(f"--trained-at takes TEMP,VDD in C and V, not {condition!r}") from None
    own = Path(folder) / "trained"
    own.mkdir(parents=True, exist_ok=True)
    header = own / "header.spice"
    header.write_text(characterise.shifted_header(Path(corner.header).read_text(), temp, vdd))
    return dataclasses.replace(corner, temp=temp, vdd=vdd, folder=own, header=header)


def lane_receiver(corner, folder, params):
    """The lane's front end and samplers with 15 mV of delvtrand on each pair, and their offsets.

    The offsets are measured on transistors and given to the model in its own convention.
    Returns the lane's Receiver and the offset bench's Receiver with its measured offsets.
    """
    measured = offsetbench.Receiver(name=offsetcells.sign_label(LANE_SIGNS), dq=LANE_DQ,
                                    shifts=offsetcells.pair_shifts(*LANE_SIGNS))
    offsetbench.measure_offsets(corner, folder / "offsets", [measured], params)
    cells = Path(corner.netlist).read_text()
    path = folder / "receiver_cells.sp"
    path.write_text(offsetcells.receiver_variant(cells, offsetbench.FRONT.read_text(), measured.tag, measured.shifts))
    names = measured.cells
    own = lane.Receiver(path=path, front=names["rx_front"],
                        samplers={sampler: names[f"rx_sampler_{sampler}"] for sampler in offsetcells.SAMPLERS})
    return own, measured


def model_codes(corner, folder):
    """Codes the logic finds on the model, with the model's parameters from this corner.

    The model trains with the lane receiver's measured offsets on DQ 7, the lane's DQ at
    the far spine tap, and none on the others. Returns the lane's codes, the parameter
    file, the model binary, the training figures and the lane's receiver.
    """
    steps = Steps()
    params = characterise.characterise(corner, drift=False)
    steps.done("characterise")
    receiver, measured = lane_receiver(corner, folder, params)
    steps.done("offsets")
    work = folder / "model"
    binary = slicesim.build(work)
    steps.done("build")
    trained = slicesim.train(params, work, binary=binary, pre_offset_mv=0, samp_offset_mv=0,
                             **offsetbench.knobs([measured]))
    steps.done("train")
    codes = lane.Codes(zqpd=trained["zqpd"], zqpu=trained["zqpu"], vref=trained["vref"][LANE_DQ],
                       delay=trained["delay"][LANE_DQ], trim_even=trained["trim_even"][LANE_DQ],
                       trim_odd=trained["trim_odd"][LANE_DQ], gate_open=trained["gate_open"],
                       latency=trained["latency"][LANE_DQ])
    return codes, params, binary, trained, receiver, measured


def bench_timing(params):
    """The lane's DRAM strobe and bench aggressors on the victim's grid at the transmitter pad."""
    pad = slicesim.params_value(params, "tx_pad_delay")
    return lane.Timing(strobe_lead=pad, aggressor_lag=pad - AGGRESSOR_EDGE)


def model_eye(params, folder, binary, stimulus, codes, pre_offset):
    """The model's preamplifier output for the lane's own bits, codes and preamplifier offset (V),
    measured as the lane's is."""
    timing = stimulus.timing
    ctl = timing.first_edge + timing.aggressor_lag
    time, value = slicesim.waveform(params, folder / "model", stimulus.serial, stimulus.aggressor_a,
                                    stimulus.aggressor_b, stimulus.launch(0), aggressor_ctl_a=ctl,
                                    aggressor_ctl_b=ctl, codes={"zqpd": codes.zqpd, "zqpu": codes.zqpu,
                                                                "vref": codes.vref},
                                    stop=stimulus.stop, binary=binary, pre_offset_mv=0,
                                    pre_offset_dq0_mv=f"{pre_offset * 1e3:.4f}")
    _, opening, _ = lane.eye_centres(time, value, stimulus)
    return opening


def startup(corner, folder):
    """Power-up and the first strobe edges of the burst lane, with rough codes."""
    vdd = corner.vdd
    zq = impedance_codes(corner, folder)
    codes = lane.Codes(zqpd=zq["zqpd"], zqpu=zq["zqpu"], vref=vref_code(vdd, vdd * 0.534, vdd), delay=0,
                       gate_open=GATE_GUESS, latency=0)
    stimulus = lane.burst_stimulus(folder)
    stimulus.stop_index = STARTUP_BITS
    data = lane.simulate(corner, folder, "startup", stimulus, codes, SER_GUESS)
    t = data["time"]
    ready = t >= stimulus.launch(stimulus.static_start)
    clocks = np.concatenate([bits.crossings(t, data[net], vdd / 2, "rise") for net in ("v(clk)", "v(clkb)")])
    clocks = clocks[clocks > stimulus.launch(stimulus.toggle_start)]
    say("startup_ns", stimulus.stop * 1e9)
    say("vref_start_mv", data["vref_start"] * 1e3)
    say("vref_error_mv", (data["v(vref)"][ready].mean() - data["vref_start"]) * 1e3)
    say("iref_mv", data["v(iref)"][ready].mean() * 1e3)
    say("pad_idle_mv", data["v(pad_rx)"][ready].mean() * 1e3)
    say("outp_mv", data["v(outp)"][ready].mean() * 1e3)
    say("outn_mv", data["v(outn)"][ready].mean() * 1e3)
    say("sampler_edges", int(clocks.size))
    if clocks.size == 0:
        raise lane.LaneError("no sampler clock edge after the strobe started toggling")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--startup", action="store_true", help="power-up and the first strobe edges only")
    parser.add_argument("--trained-at", metavar="TEMP,VDD",
                        help="train on the model characterised at this temperature and supply, and run the "
                             "transistor lane at the corner's own, as after a drift with no retraining")
    args = parser.parse_args()
    corner = env.corner_from_env(os.environ, LIMITS)
    folder = Path(corner.folder)
    env.write_spiceinit(folder)
    if args.startup:
        startup(corner, folder)
        say("cpu_minutes", env.cpu_seconds() / 60)
        return

    # CODES FROM THE LOGIC ON THE MODEL
    training = trained_corner(corner, folder, args.trained_at) if args.trained_at else corner
    if args.trained_at:
        say("trained_temp_c", training.temp)
        say("trained_vdd_v", training.vdd)
    codes, params, binary, trained, receiver, measured = model_codes(training, folder)
    say("pre_offset_mv", measured.pre_offset * 1e3)
    for sampler in offsetcells.SAMPLERS:
        say(f"samp_offset_{sampler}_mv", measured.samp_offset[sampler] * 1e3)
    for name in ("zqpd", "zqpu", "gate_open"):
        say(name, getattr(codes, name))
    say("rx_latency", trained["rx_latency"])
    say("latency_code", codes.latency)
    for name in ("vref", "delay", "trim_even", "trim_odd"):
        say(f"{name}_code", getattr(codes, name))
    for name in slicesim.STATUS:
        say(name, trained[name])
    say("train_time_us", trained["train_time_us"])

    # LANE RUN
    steps = Steps()
    timing = bench_timing(params)
    figures, stimulus, _ = lane.run_lane(corner, folder, codes, ser_latency=slicesim.params_value(params, "ser_latency"),
                                         timing=timing, receiver=receiver,
                                         tsample=slicesim.params_value(params, "samp_tsample"))
    steps.done("lane")
    say("samp_tsample_ps", slicesim.params_value(params, "samp_tsample") * 1e12)
    for name, value in figures.items():
        say(name, value)

    # MODEL AGAINST TRANSISTORS
    opening = model_eye(params, folder, binary, stimulus, codes, measured.pre_offset)
    say("model_eye_height_mv", opening.height * 1e3)
    say("model_eye_width_ui", opening.width)
    say("eye_height_error_pct", lane.relative_error(opening.height, figures["eye_height_mv"] * 1e-3))
    say("eye_width_error_pct", lane.relative_error(opening.width, figures["eye_width_ui"]))
    steps.done("model_eye")

    # SAMPLING MARGIN ON THE MODEL
    # As in the model bench, the eight DQ train with the worst-sign pair offsets for this estimate.
    margin = slicesim.margin_figures(params, folder / "model", binary=binary)
    say("margin_ui", margin["margin_ui"])
    say("margin_dq", int(margin["margin_dq"]))
    say("margin_sampler_odd", int(margin["margin_sampler_odd"]))
    say("model_prbs_errors", int(margin["prbs_errors"]))
    say("model_eye_height_pad_mv", margin["eye_height_pad_mv"])
    steps.done("margin")
    say("cpu_minutes", env.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except Exception as problem:
        print(f"lane: {type(problem).__name__}: {problem}", file=sys.stderr)
        sys.exit(1)
