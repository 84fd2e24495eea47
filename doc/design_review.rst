Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. They worked concrete cases by hand and with small
calculations and ran no SPICE. A second reading of the plan added five more
cases (S1 to S5), and a review of the first lane (its netlists, the sign-off
run's logs and waveforms, and three short block decks) added seven (L1 to
L7). A review of the landed slice added one on the logic (G1), a review
of the trained lane five on the receiver and two lesser ones (T1 to T7), and
a review of the lean logic two on training (Q1 and Q2), and a review of the
two-level Vref selector with its decode in lyspod_top three (V1 to V3). Each finding
below has the case that failed, its severity, what we changed, and the run
that covers it. A run named here that is not built yet is on the pending
list (signoff/pending) under the same name.

The rows that cover T1 to T7 were met in the sign-off run of commit cac8da6
(``.ci/run`` on a clean clone, SIGNOFF OPEN with flow_cells the one open
row), and fault_circuit_model was caught there by margin_after_drift at
0.0255 UI. The lane run at the six crossed corners with doubled wire loads,
outside the sign-off, found two more cases that are not mended yet: the
model's eye height 21.4 % high at X5, and DQ 7 trained 18 to 22 ps late at
X3 and X6 (signoff/pending, crossing_x5_model_eye and
crossing_read_window_floor). The second is mended by Q2: DQ 7 now samples
within 1.3 and 4.7 ps of the eye centre at X3 and X6 (lane runs of commit
272fae9, datasheet, Crossed corners), and only crossing_x5_model_eye stays
pending. The rows and cases that cover Q1 and Q2 ran in the sign-off run
of commit 5dc2e76, where every logic case passed.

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
     - preamp_ac at ss_hot and ss_cold (rows preamp_bw, preamp_bw_ratio). With
       the rescaled stage Cg/Cd is 2.63 at tt and 2.21 to 3.27 over the
       corners with no mid-band dip. The budget script (``make budget``,
       tests/test_budget.py) sweeps Cg/Cd by +-15 % at tt, ss and ff and finds
       the bandwidth ratio at 3.07 or more and the deepest dip at -1.62 dB, so
       the cliff sits beyond the sweep.
   * - R2
     - Passing delay codes repeat once a UI. Centring on the first and last
       pass lands on a crossing, and two DQ can settle one UI apart, which
       swaps the even and odd samplers.
     - high
     - Training keeps separate windows and takes, for every DQ, the complete
       window whose latency matches one target for the slice. Bits are
       compared with the sent sequence at a fixed latency.
     - Logic bench cases read_first and read_last (eye centres near the first
       and the last delay code), and the lane at every corner, which compares
       at the fixed latency the logic trained on the model.
   * - R3
     - A PRBS7 checker that only looks at the received bits passes an
       all-zero receiver.
     - high
     - Received bits are compared with the transmitted sequence at a fixed
       latency, and seven equal bits in a row flag a lost receiver.
     - Logic bench case stuck (a DQ stuck at zero ends in train_fail and
       rx_lost), lane row prbs_errors and tests/test_bits.py.
   * - R4
     - After idle the receiver restarts out of step with the transmitter, and
       every slip but zero gives errors in the first word.
     - high
     - Generator and checker freeze on the same word at entry and restart at
       their trained latencies at exit.
     - Row idle_exit (model bench, every corner) and the logic bench case idle,
       which also checks that every code is unchanged over idle.
   * - R5
     - A 500 MHz enable into the 4 GHz strobe gives a first pulse of any
       width, a metastable sampler and an even/odd swap.
     - high
     - The strobe gate opens and closes only while the strobe is static, at a
       trained time.
     - Logic bench gate cases at every corner's parameters (opening and closing
       with at least a quarter of each interval to spare) and case idle.
   * - R6
     - With the strobe undriven, both legs sit at VDD and the strobe receiver's
       offset decides whether a false edge appears.
     - medium
     - Gate training opens the gate inside the static preamble.
     - Gate cases of the logic bench. The idle-exit run with both offset signs
       of the strobe receiver is not run yet.
   * - R7
     - Delay codes found on the model miss the transistor eye because the
       serialiser, driver, strobe-path and sampler latencies were not in the
       model's parameters.
     - high
     - Every block bench writes its latency at the corner, and the model adds
       them.
     - Row prbs_errors at every corner, with the lane on the codes the logic
       found on the model. The characterisation writes the serialiser,
       driver, strobe-path and sampler latencies.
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
     - Rows model_eye_height and model_eye_width (lane bench, every corner).
   * - R10
     - The rising edge at the far pad charges about 0.88 pF through 60 Ohm,
       which leaves a sampling margin of 0.12 to 0.16 UI.
     - high
     - A CTLE zero from RC source degeneration in the preamplifier cancels the
       termination pole.
     - Lane rows eye_width and eye_height at ss_hot and ss_cold, and row
       sampling_margin (model bench).
   * - R11
     - A ladder top below VDD clips the passing range and biases the trained
       Vref by up to 27 mV.
     - high
     - A signed offset trim in each sampler, calibrated before read training,
       and a ladder that runs to VDD. A range touching a ladder end fails
       training.
     - Logic bench cases offset, trim_rail and clipped range (read_fail). Rows
       rx_offset and rx_offset_mismatch are not built yet.
   * - R12
     - A single supply counts the whole strobe path, which is always drawing
       termination current, against one DQ.
     - medium
     - A supply source for each part, and energy as E_dq + E_strobe/8.
     - lane (row energy) and tests/test_energy.py.
   * - R13
     - A 3.5 ps unit step becomes 6.6 ps at ss, over the 6 ps row.
     - medium
     - The line is 8 b with the same unit step, so the plan's 2.8 ps step at
       tt stays a target only and the 6 ps row binds. The delay bench gives a
       largest step of 4.25 ps at ss_hot and 3.68 ps at ss_cold (1 ps
       transient step, see "Design notes", section Delay bench step).
     - Rows delay_step (ss_hot, ss_cold), delay_range (ff_cold) and our own row
       delay_window (bench delay).
   * - S1
     - Nothing turns each sampler's 4 Gb/s stream into 16 bit words on the
       word clock, and the strobe gate closes before a deserialiser could
       deliver the last word.
     - high
     - Not built yet. A 2:16 deserialiser per DQ on its delayed strobe, reset
       before each burst, with a small FIFO into the word clock, and enough
       postamble edges to deliver the last word.
     - The deserialiser (lyspod_deser, lyspod_fifo) runs in every logic bench
       and model bench case. The toggling postamble of six tCK delivers the
       last word.
   * - S2
     - The first strobe edge after idle reaches the samplers after bit 0 has
       passed, because the strobe path is longer than the data path.
     - high
     - Not built yet. One strobe lead for every corner, longer than the
       slowest path mismatch, and the logic drops a trained number of leading
       bits.
     - The DRAM timing the slice requires has six tCK of toggling preamble, so
       the strobe edges that sample bit 0 arrive before it. Logic bench and
       model bench compare every burst from bit 0, and the lane from burst
       bit 0 on.
   * - S3
     - At ff_cold a 7 b line of 1.4 ps steps spans 178 ps, less than one UI
       plus a passing window, so some strobe phases leave no complete window.
     - high
     - The line was lengthened to an 8 b code with the same unit step (55
       stages). Its range at ff_cold is 281 ps in the delay bench, above one
       UI, the widest passing window and the skew between DQ.
     - Our own row delay_window (at least 194 ps at ff_cold, bench delay).
   * - S4
     - A gate driven from the 1 GHz clock cannot be placed inside a 500 ps
       preamble and a 250 ps postamble for every phase.
     - medium
     - Not built yet. The strobe must be driven static for at least two gate
       steps plus path variation on each side of a burst, and gate training
       aims at the middle of those intervals.
     - The gate is serialised like data (1 UI steps), the DRAM drives the
       strobe static for 2 tCK on each side, and gate training places the
       opening and closing in the middle. Logic bench gate cases at every
       corner, with tap skew and with the strobe moved.
   * - S5
     - The sampling-margin estimate has no separate delays for the rising and
       falling strobe edges and no crosstalk response, so a 15 ps duty-cycle
       error goes unseen.
     - medium
     - Not built yet. The model takes the delay of each sampler clock edge
       against code and the crosstalk pulse responses at every corner, and the
       margin is the worse sampler's.
     - Row sampling_margin (model bench at ss_hot and ss_cold), which takes
       the rising and falling edge delays and the crosstalk responses from
       the corner's characterisation.
   * - L1
     - The pi-peaking coils were 210 to 394 nH (40 uA a side into 8 kOhm with
       4.1 fF), and the sampler trim dividers used 21 MOhm units.
     - realism
     - The preamplifier runs 1.25 mA a side into Rd = 195 Ohm with
       Cd = 35.1 fF, so the coils are 1.07, 1.15 and 2.00 nH with Q = 10 and
       10 fF per nH of their own capacitance. The sampler trim is an R-2R
       pair of ladders with no resistor above 200 kOhm.
     - preamp_ac at ss_hot and ss_cold (rows preamp_bw, preamp_bw_ratio) and
       the lane's energy at tt (row energy_stretch).
   * - L2
     - With cal set, 15 mV of preamplifier offset times its gain plus the
       sampler's own 15 mV needed up to 67 mV of trim, and the 5 b trim
       reached about 40 mV.
     - breaks offset calibration
     - A 7 b trim (code 64 is zero) that reaches at least +-102 mV at every
       corner and common mode, with steps of 1.46 to 2.31 mV. A trim that
       rails is flagged (trim_rail) and the previous code is kept.
     - tb_sampler at every corner at the lane's common modes, and the logic
       bench case trim_rail.
   * - L3
     - The delay line stretched the sampler clock's high time to 147 ps at
       ss_hot with doubled wire loads, so the odd sampler sat 26 ps off the
       eye centre, and no figure showed it.
     - margin
     - A line of alternating NMOS- and PMOS-switched cells, a clock split
       with skewed output stages and spine repeaters that hold the duty. The
       lane prints each sampler's placement against the eye centre, the
       clock's high and low times and the capture slack.
     - Bench delay (duty_error_ps over code, wirescale 1 and 2) and the lane
       at every corner and at wirescale 2.
   * - L4
     - About 850 ps of CMOS delay in the strobe path that the data does not
       see moves the trained codes by about 0.47 ps per C and 1.3 ps per mV,
       while idle exit keeps the codes.
     - breaks idle exit in a die that warms
     - The characterisation measures the strobe-against-data drift on
       transistors and the model carries it. The spine repeaters were cut to
       shorter, faster stages. The README states the retraining interval.
     - Our own row idle_exit_drift (model bench at ss_hot and ss_cold, the
       temperature moved by 20 C and the supply by 10 mV across idle).
   * - L5
     - Vref settled with a time constant of 20 to 37 ns, so a scan dwelling
       one PRBS7 pass per code lagged by one or two codes, and a ladder
       switched off in idle needed 92 to 167 ns to return.
     - breaks Vref training and t_wake
     - A transmission-gate selector on a 250 uA ladder settles with 13 to
       31 ns for eight DQ. The model carries the settling, read training
       waits vref_dwell (200 ns) after every Vref change, and t_wake (256 ns)
       covers the wake-up the model reads.
     - Logic bench case slow_vref_ss_hot and row idle_exit.
   * - L6
     - The block benches characterised the preamplifier at 0.722 VDD and the
       sampler at 0.45 V, while the lane runs near 0.77 VDD and 0.47 to
       0.59 V, and the preamplifier's large-signal transfer was not taken.
     - model agreement
     - The characterisation takes every model parameter at the lane's bias
       (Vref at the middle of the measured pad levels, samplers at the
       preamplifier's output common mode) and the DC transfer over
       +-250 mV.
     - Rows model_eye_height and model_eye_width at every corner.
   * - L7
     - The lane's operating-point check counted bench control nets, so a
       stimulus whose first aggressor bit was 0 was rejected at ss, and at a
       legal crossing with doubled wire loads every solver option set failed.
     - bench reliability
     - The transient starts from zero with ramped supplies, so no operating
       point is solved. The rail check leaves out every bench-driven net.
     - tests/test_lane.py (a first aggressor bit of 0 at 0.665 V) and bench
       lane_startup at every corner and at the crossings with doubled wire
       loads (doc/design_notes.rst, Lane).
   * - G1
     - Every flip-flop of the logic sat on an asynchronous reset and the
       offset search ran the 16 samplers in parallel, so the logic mapped to
       36236 cells with 5991 flip-flops, about three times what its function
       needs, and one run of its flow cost more CPU time than CI has.
     - flow out of the sign-off
     - Only control state is reset, synchronously on the free-running
       clocks; the offset search serves the samplers in turn; gate and read
       training share one decision path that the DQ records pass in a ring;
       the FIFO is three words deep (doc/design_notes.rst, Logic).
     - Bench flow with its rows flow_cells and flow_flip_flops and the five
       flow rows.
   * - T1
     - The strobe drift runs set the delay line to code 0 and the model
       added one shift whatever the code, while the trained codes are 39 to
       123. At the trained code the drift is about 0.96 ps/C and 1.71 ps/mV at
       ss_cold, not the 0.69 and 1.16 the retraining interval was taken from,
       and a 20 C and 10 mV step leaves no sampling margin at 1e-12 there.
       The data drift was timed from the serialiser's launch.
     - sampling margin after a drift
     - The strobe runs carry whole lines at codes 64 and 128, the model
       interpolates the drift over code, both paths are timed from their
       transmit pads, and the model bench prints the sampling margin after an
       idle exit with 10 C and 5 mV moved ("Design notes", section
       Characterisation).
     - Row idle_exit_drift at ss_hot and ss_cold, rows margin_after_drift
       (ss_cold) and margin_after_drift_hot (ss_hot),
       tests/test_model_params.py (a known drift per code) and one lane run at
       ss_cold on codes trained 20 C colder.
   * - T2
     - The transistor lane never ran with the receiver's offsets: the model
       trained with its pair offsets at zero and the lane carried no
       delvtrand, so the trims were 63 and 64 at every corner.
     - lane rows judged on an ideal receiver
     - The lane carries 15 mV of delvtrand on the preamplifier's pair and on
       each sampler's pair (ppp), measures their offsets on transistors and
       trains the model with them.
     - Rows prbs_errors, eye_height, eye_width, model_eye_height,
       model_eye_width and sampling_margin_wire2x of bench lane at every
       corner.
   * - T3
     - The circuit fault that must move a row of the model (the ZQ divider's
       top leg typed 115 kOhm) was caught by odt_impedance, a transistor row.
     - fault coverage
     - fault_circuit_model now types the pull-up of dqs_gate's output
       inverter with 1 fin in place of 4, which skews the odd sampler's clock
       by 25 to 30 ps in the characterised tables.
     - Fault fault_circuit_model on row margin_after_drift (ss_cold).
   * - T4
     - The sampler clock's duty in the lane was off by 8.4 ps at ss_hot (clk
       high 133.2 ps, low 116.5 ps), over the 6 ps budget, while the delay
       bench reported 3.7 ps, because it drove the strobe from a kit inverter
       and missed the strobe receiver's duty error behind the channel.
     - sampling placement
     - dqs_rx has two mirror-image converters, clk_split is re-skewed, and
       the delay bench drives the strobe through the channel, pads and
       dqs_rx as the lane does ("Design notes", section Strobe).
     - Bench delay at every corner and with doubled wire loads, and row
       lane_duty of bench lane.
   * - T5
     - Both samplers of the lane sat 1.8 to 7.8 ps late against the
       transistor eye centre at every corner. The lane's strobe was 10 ps
       late against the model (its control ramps started where the model
       centres them), and the offset was read at the clock edge, not at the
       sampler's sampling instant.
     - model timing
     - The lane's strobe edges are centred as in the model and the
       characterisation, and the offset is taken at the clock crossing plus
       the characterised samp_tsample ("Design notes", section Lane). The
       complement phase of clk_split ran up to 5 ps ahead of the true phase,
       which put the odd sampler early against the even one; its pass gate is
       now 2 fins and the delay bench prints the phase error ("Design notes",
       section Strobe).
     - Rows placement and placement_wire2x of bench lane.
   * - T6
     - preamp_ac loaded the front end with a 4-fin stand-in held in reset,
       not with the two samplers and their trim networks.
     - bandwidth rows on a lighter load
     - Two rx_sampler cells load both stages, one deciding and one in reset
       ("Design notes", section Receiver).
     - Rows preamp_bw and preamp_bw_ratio at ss_hot and ss_cold.
   * - T7
     - The offset benches trained on the committed parameter files for every
       item but the pair offsets.
     - model parameters from another run
     - Both benches characterise the corner in the same sign-off run, whose
       decks they share with the lane's ("Design notes", sections Offset and
       Sign-off cost).
     - Benches offset and offset_mc.
   * - Q1
     - Idle requested while a training runs (CONTROL 0x0410, then 0x0600
       during read training, lyspod_logic against the stand-in in Icarus):
       lyspod_idle left AWAKE at once and bursts need awake, so read
       training waited for a burst that never came while idle entry waited
       for the training to end. The time-out broke it at 561.68 us with
       STATUS 0x0424 and every Vref still at 78. With request_all and
       idle_request in one write the offset step hung, and a request
       written during the wait kept busy set with no time-out acting.
     - training hangs
     - A running sequence, one step or the whole chain, ends with its
       bursts before idle is entered, and the sequencer starts no step
       while idle is requested, so a request written then runs after the
       exit ("lyspod_logic", section Idle).
     - Logic bench and ``make rtl-test``, cases idle_in_zq, idle_in_offset,
       idle_in_gate, idle_in_read, idle_with_request and request_asleep. On
       the RTL of commit 79441d8 the first five fail in both (time-out,
       STATUS 0x0424, asleep only at 525.6 to 561.6 us), and request_asleep
       passes, because the sequencer already waited for awake there.
   * - Q2
     - At ff_cold with every strobe tap 40 ps later (model, margin mode on
       the committed parameter file), DQ 7's four central Vref rows passed
       from code 0 and were dropped as cut, an outer row's 20..77 was
       kept, and DQ 7 trained to code 48 with 0.339 UI of margin against
       0.60 on DQ 0 to 5. With the taps' spread doubled read training
       failed, and with it and the taps 20 or 40 ps earlier DQ 7 kept 0.303
       and 0.328 UI. One UI (114 codes), the widest window (107) and the
       skew between the first and the last tap (75) need 296 codes, more
       than the line holds, while every DQ had to find its window at one
       bit latency.
     - margin lost at a legal strobe phase
     - Each DQ has its own bit latency, rx_latency plus a 2 b offset.
       Gate training keeps each DQ's lowest complete eye, the shortest
       delay, and read training moves a DQ whose window is cut by an end
       of the line by one UI and scans it again, or fails it. Row
       delay_window is restated as one UI plus the widest window at
       ff_cold, 243 ps ("lyspod_logic", section Calibration and training).
     - Logic bench, cases phase_ff_cold_* and phase_ss_cold_* (taps moved
       by -40 to +40 ps and their spread doubled, every DQ at least 0.50
       UI) and read_first and read_last. On the same model runs as the
       failing case the worst DQ keeps 0.592 to 0.607 UI.
   * - V1
     - The model's Vref settling comes from one selector on a ladder of its
       own (characterisation vref decks), 5.0 ns at tt, while read training
       steps all eight selectors of a slice together on the shared ladder,
       14.2 ns at tt (tb_vref_slice), so the model settles 2.8 times too
       fast (1.8 times for the seven-level tree).
     - model optimistic
     - None yet. vref_dwell (200 ns) and t_wake (256 ns) both exceed five
       time constants of the eight selectors at every corner, about 100 ns
       at ss_cold, so no row depends on the difference.
     - tb_vref_slice at tt; logic case slow_vref.
   * - V2
     - The committed model parameter files, which the logic bench and the
       plots read, were characterised before the change and still carry
       the tree's Vref time constants (5.9 to 16.6 ns) and taps.
     - model parameters from another design
     - None yet. The files are a fixed stimulus of the logic, and the tree's
       slower Vref is the harder case for its dwell. They are regenerated
       with ``make params`` at the next change of the characterisation.
     - Logic bench (41 cases).
   * - V3
     - Nothing checked how lyspod_top splits the select buses by DQ. A slip
       such as ``vref_coarse[8*(DQ - 1 - k) +: 8]`` passed rtl-test, the
       reset test and the logic bench, because the lane ties its selects
       from the code in Python and the logic bench runs lyspod_logic.
     - selector of the wrong DQ
     - tb_reset checks every DQ's selects at the reset code and at a code
       of its own written through the port (row reset_vref_selects).
     - Bench reset; tests/test_resetlog.py plants the reversed order, which
       gives 8 errors.
