Real-number model
=================

The model stands for the analog side of the slice (8 DQ, the strobe, the bench
DRAM strobe source and RZQ) and runs with the logic in Verilator under
``timescale 1ps/1fs``. Every figure it gives is a model figure, taken with the
parameter file of one corner (``model/params/<corner>.txt``, written by the
characterisation decks). The logic's loops close around it in ``tb/tb_slice.sv``.

Blocks
------

Each block is one file in ``model/``. Blocks that run at every grid point
(channel, preamplifier, Vref, wake-up) are modules, because a call through a
class handle costs an atomic reference count in Verilator. The others are
classes in the package ``lyspod_model``.

==================  ==========================================================
File                Contents
==================  ==========================================================
slice_params.sv     reader of the parameter file
pod_tx.sv           launch grid L(n), driver and termination levels against code
pod_channel.sv      far-pad voltage as a sum of edge and crosstalk responses
rx_preamp.sv        DC transfer over +-250 mV, then bilinear sections from the
                    poles and zeros of the normalised linear part
vref_select.sv      ladder tap per DQ with first-order settling
idle_wake.sv        bias and termination settling after idle exit
rx_sampler.sv       trim table, sampling instant, aperture, clock to q
strobe_path.sv      DRAM strobe source, gate, spine taps, delay line, polarity,
                    first pulse, drift
zq_replica.sv       replica node voltages against RZQ or the pull-up
zq_cmp.sv           comparator with an offset that changes sign with the swap
event_heap.sv       time-ordered sampler clock events
slice_model.sv      top with the logic's analog-facing ports, knobs and figures
==================  ==========================================================

Operation
---------

At each word clock edge the model takes the logic's outputs. Every transition
of the 16 bits of a DQ adds that line's edge response, and each neighbour's
crosstalk response, into a ring on a grid of UI/16, scaled by the swing at the
present zqpd and zqpu. The low level is ``VDD (Rpd + Rch) / (Rpd + Rch + Rpu)``
with Rch fixed by the characterised levels. A line is stepped through the
preamplifier only up to the instants that are needed, and a line with nothing
pending for 2 ns restarts settled.

The strobe source follows the DRAM timing the slice requires around every
burst (the tCK counts are plusargs). The DRAM sends DQS edge-aligned with its
DQ at its pins, and in the loopback the DQ leaves the transmitter pad
tx_pad_delay after L, so each DQS_t edge reaches the gate at
``L + tx_pad_delay + strobe_flight + strobe_to_gate``, the gate bits take effect at
``L + ser_latency + gate_latency``, and the gated edges reach DQ k at the
strobe tap of that DQ plus the delay of its code, rising and falling edges
apart. With both legs released the strobe receiver output is set by the sign of
its offset. The first high pulse after the strobe has been still for 1 ns comes
out short by ``first_pulse_loss``, and drift moves every sampler edge by
``drift_per_c dT + drift_per_v dV``.

Each sampler decision is the preamplifier output averaged over the aperture at
the effective sampling instant, against the trim table plus the sampler
offset. Sampler clock edges are handed to the logic on a grid of half a UI, so
that one evaluation of the logic serves several DQ. Decisions use the exact
edge times, and the sampler output changes with its own clock edge, because the
logic takes it on the opposite edge. The capture slack of that flip-flop with
the real clock to q is kept as a figure (``capture_slack_ps``).

Sampling margin
---------------

Over a capture of PRBS bursts at the trained codes the model keeps every data
decision with the bit sent in its slot and the preamplifier output. For each of
the 16 samplers the sampling instant is moved in 0.5 ps steps until the worst
voltage margin at the trained threshold, referred to the pad by the small-signal
gain, falls below 7.03 x 1 mV. Each side then loses 7.03 x 2 ps for jitter, and
``margin_ui`` is twice the smaller side in UI, the worst of the 16 samplers.

Knobs
-----

==========================  ======================================================
Plusarg                     Effect
==========================  ======================================================
params, corner              parameter file and the corner it must be written at
pre_offset_mv               preamplifier pair offset, input-referred (15 mV)
samp_offset_mv              sampler threshold shift at its input (-15 mV, worst sign)
pre_offset_dqK_mv           preamplifier offset of DQ K alone, after pre_offset_mv
samp_offset_even_dqK_mv     threshold shift of the even sampler of DQ K alone
samp_offset_odd_dqK_mv      threshold shift of the odd sampler of DQ K alone
shift_span_mv, shift_steps  pad shifts of the eye scan in mode offset (+-200 mV, 100)
prbs_bits                   PRBS bits per DQ in mode model (4096) and per step in
                            mode offset (1024)
offset_spread               unequal offsets within 15 mV on every DQ
noise_mv, noise_seed        Gaussian noise at the sampler input (off)
stuck_zero                  hex mask of DQ whose samplers read 0
rzq_open                    RZQ left open
strobe_extra_ps             bench strobe delay
tap_skew_ps                 added strobe tap delay per DQ index (DQ k later by k steps)
strobe_rx_offset_mv         sign sets the strobe receiver output with both legs released
temp_offset, vdd_offset_mv  drift of the sampler edges
vref_tau_scale              scales both Vref time constants
pre_static_tck ...          DRAM strobe timing (2, 6, 6, 2 tCK)
grid_div, clock_grid_ps     model grid (UI/16) and the clock hand-over grid (62.5 ps)
==========================  ======================================================

The testbench takes ``+mode=zq|train|margin|model|wave|speed|scan|offset|case``.
``lyspod/slicesim.py`` builds it and runs each mode from Python, and the
benches ``lane``, ``model``, ``logic``, ``offset`` and ``offset_mc`` use it.
Mode margin trains and takes the sampling margin over PRBS on every DQ, and
mode model adds the three idle exits to it. The lane bench runs mode margin on
its own characterisation.

Mode offset trains and then scans the eye of every sampler at the trained
codes. At each step a pad shift is added to the preamplifier input of every DQ
outside calibration, a PRBS capture runs, and the lowest one, the highest zero
and the threshold at each sampler input are printed as one ``eye_scan`` line
(DQ, odd, shift, lowest one, highest zero, threshold in mV, decisions). The
shift is the same as moving Vref the other way, so the two shifts at which a
sampler's eye closes bound the eye that Vref training centres on.

Note that ``strobe_extra_ps`` is in force from reset, so training takes it
up. Mode ``scan`` trains and takes the sampling margin as mode ``model`` does,
then moves the strobe by the bench delay with every trained code held, from
``scan_from_ps`` to ``scan_to_ps`` in steps of ``scan_step_ps`` (-80 to 80 ps
in 2 ps steps), and counts the PRBS errors of all 8 DQ over ``scan_bits`` bits
a DQ (4096) at each offset. The strobe is moved only between bursts.

Open points
-----------

- The model does not run in Icarus: the classes use queues, associative arrays
  and output and ref arguments of functions, which Icarus 13 does not support.
- A build takes about 95 CPU seconds, most of it the C++ of the logic.
