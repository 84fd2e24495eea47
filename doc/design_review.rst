Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. They worked concrete cases by hand and with small
calculations and ran no SPICE. A second reading of the plan added five more
cases (S1 to S5). Each finding below has the case that failed, its severity, what
we changed, and the run that covers it. A run named here that is not built yet
is on the pending list (signoff/pending) under the same name.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Q = 10 series resistors and R, L 15 % high at ss while the device
       capacitance stays put, the pi-peaking response dips by 3 dB in mid-band
       once Cg/Cd reaches about 3.3, and the bandwidth halves.
     - high
     - Cg/Cd = 2.6 at tt with the Q resistors and the 0.15 fF internal nodes
       counted. Cg is made of device gates (sampler inputs and dummy gates) so
       it tracks Cd.
     - preamp_ac at ss_hot and ss_cold (rows preamp_bw, preamp_bw_ratio).
       The budget script's Cg/Cd sweep is not built yet.
   * - R2
     - Passing delay codes repeat once a UI. Centring on the first and last
       pass lands on a crossing, and two DQ can settle one UI apart, which
       swaps the even and odd samplers.
     - high
     - Training keeps separate windows and takes, for every DQ, the complete
       window whose latency matches one target for the slice. Bits are
       compared with the sent sequence at a fixed latency.
     - The lane compares at a fixed latency today. The logic bench cases with
       eye centres at codes 0 and 12 are not built yet.
   * - R3
     - A PRBS7 checker that only looks at the received bits passes an
       all-zero receiver.
     - high
     - Received bits are compared with the transmitted sequence at a fixed
       latency, and seven equal bits in a row flag a lost receiver.
     - lane (row prbs_errors_tt) and tests/test_bits.py. The logic case with a
       constant-zero receiver is not built yet.
   * - R4
     - After idle the receiver restarts out of step with the transmitter, and
       every slip but zero gives errors in the first word.
     - high
     - Generator and checker freeze on the same word at entry and restart at
       their trained latencies at exit.
     - Row idle_exit in the model, not built yet.
   * - R5
     - A 500 MHz enable into the 4 GHz strobe gives a first pulse of any
       width, a metastable sampler and an even/odd swap.
     - high
     - The strobe gate opens and closes only while the strobe is static, at a
       trained time.
     - The lane opens dqs_gate inside the preamble. Idle cases of the logic
       bench are not built yet.
   * - R6
     - With the strobe undriven, both legs sit at VDD and the strobe receiver's
       offset decides whether a false edge appears.
     - medium
     - Gate training opens the gate inside the static preamble.
     - Idle-exit run with both offset signs, not built yet.
   * - R7
     - Delay codes found on the model miss the transistor eye because the
       serialiser, driver, strobe-path and sampler latencies were not in the
       model's parameters.
     - high
     - Every block bench writes its latency at the corner, and the model adds
       them.
     - Row prbs_errors with codes from the logic, not built yet. Today the
       lane finds its own codes from transistor runs at the corner.
   * - R8
     - The strobe spine was a lumped capacitor. 440 um of M7 is 5.5 kOhm, so the
       far DQ would see a badly slowed clock.
     - high
     - Distributed RC from the kit's wire figures times wirescale, repeaters at
       most 110 um apart, the lane's DQ at the far tap.
     - lane at every corner and at wirescale 2 (rows eye_width_wire2x,
       eye_height_wire2x).
   * - R9
     - A gain-and-poles model of a limiting preamplifier overstates the eye by
       16 to 32 %.
     - medium
     - The preamplifier's DC transfer over +-250 mV goes into the model ahead
       of its poles.
     - Rows model_eye_height and model_eye_width, not built yet.
   * - R10
     - The rising edge at the far pad charges about 0.88 pF through 60 Ohm,
       which leaves a sampling margin of 0.12 to 0.16 UI.
     - high
     - A CTLE zero from RC source degeneration in the preamplifier cancels the
       termination pole.
     - lane rows eye_width and eye_height at ss_hot and ss_cold. Row
       sampling_margin in the model is not built yet.
   * - R11
     - A ladder top below VDD clips the passing range and biases the trained
       Vref by up to 27 mV.
     - high
     - A signed offset trim in each sampler, calibrated before read training,
       and a ladder that runs to VDD. A range touching a ladder end fails
       training.
     - vref_ladder runs to VDD today. Rows rx_offset and rx_offset_mismatch
       and the clipped-range logic case are not built yet.
   * - R12
     - A single supply counts the whole strobe path, which is always drawing
       termination current, against one DQ.
     - medium
     - A supply source for each part, and energy as E_dq + E_strobe/8.
     - lane (row energy) and tests/test_energy.py.
   * - R13
     - A 3.5 ps unit step becomes 6.6 ps at ss, over the 6 ps row.
     - medium
     - A 2.8 ps unit step at tt. The first-cut line has 2.18 ps at tt and
       5.09 ps at its largest at ss_hot (tb_delay).
     - Rows delay_step and delay_range, bench delay not built yet.
   * - S1
     - Nothing turns each sampler's 4 Gb/s stream into 16 bit words on the
       word clock, and the strobe gate closes before a deserialiser could
       deliver the last word.
     - high
     - Not built yet. A 2:16 deserialiser per DQ on its delayed strobe, reset
       before each burst, with a small FIFO into the word clock, and enough
       postamble edges to deliver the last word.
     - Pending (deserialiser).
   * - S2
     - The first strobe edge after idle reaches the samplers after bit 0 has
       passed, because the strobe path is longer than the data path.
     - high
     - Not built yet. One strobe lead for every corner, longer than the
       slowest path mismatch, and the logic drops a trained number of leading
       bits.
     - Pending (strobe_lead). The lane's strobe has a fixed lead over the
       data, the same at every corner.
   * - S3
     - At ff_cold a 7 b line of 1.4 ps steps spans 178 ps, less than one UI
       plus a passing window, so some strobe phases leave no complete window.
     - high
     - Still open. The line's range at ff_cold must reach about 200 ps. The
       first-cut line gives 155 ps there (block bench tb_delay), so the case
       holds.
     - Pending (delay_window), to be carried by bench delay, which is not
       built yet.
   * - S4
     - A gate driven from the 1 GHz clock cannot be placed inside a 500 ps
       preamble and a 250 ps postamble for every phase.
     - medium
     - Not built yet. The strobe must be driven static for at least two gate
       steps plus path variation on each side of a burst, and gate training
       aims at the middle of those intervals.
     - Pending (gate_timing).
   * - S5
     - The sampling-margin estimate has no separate delays for the rising and
       falling strobe edges and no crosstalk response, so a 15 ps duty-cycle
       error goes unseen.
     - medium
     - Not built yet. The model takes the delay of each sampler clock edge
       against code and the crosstalk pulse responses at every corner, and the
       margin is the worse sampler's.
     - Row sampling_margin, not built yet.
