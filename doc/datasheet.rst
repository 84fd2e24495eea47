lyspodslice datasheet
=====================

lyspodslice is the receive and transmit slice of a stacked-DRAM interface on a silicon interposer.
One slice carries 8 DQ and a differential strobe at 8 Gb/s per pin on a POD bus, with half-rate
clocking: the strobe runs at 4 GHz and both of its edges sample. The slice is built on the ASAP7
low-threshold FinFETs and covers 0.7 V +-5 % and -40 to 105 C. The logic calibrates the driver
and termination against RZQ, trims the samplers, trains the strobe gate and centres every DQ in a
two-dimensional scan of Vref and strobe delay, and it keeps every trained code over idle.

Every figure below names the run that made it and its source. Schematic figures come from the
transistor netlists with estimated wire loads and no layout (no analog block is drawn on this kit).
Model figures come from the real-number model, whose parameters were characterised on the
transistors at the same corner in the same run.

Function
--------

Data leaves the logic as 16 b words on the 500 MHz word clock. ``ser16to8`` and the 8:1 tree
``ser_mux8`` serialise them, and ``drv_pod`` pulls the pad down through 48 Ohm against the 60 Ohm
termination at the far end. In the receiver, ``odt_pu`` terminates the pad to VDD and ``rx_front``
amplifies it against Vref from a 128-tap ladder and a per-DQ selector. Two StrongARM samplers, one
on each strobe phase, take the even and odd bits, and ``lyspod_deser`` rebuilds the words. The
strobe passes ``dqs_rx``, the gate, the spine and each DQ's 8 b delay line before ``clk_split``
makes the two sampler clocks. The block diagram and the block table are in the README.

Each DQ has its own bit latency, rx_latency plus a 2 b offset, so each DQ trains in its lowest
complete eye on the delay line, the shortest strobe delay, whatever the strobe's phase against the
data. Gate training finds the latencies at the placed gate step. Read training moves a DQ whose
window is cut by an end of the line by one UI, scans it again and fails it if it is still cut, so
no DQ keeps a narrower row. A running calibration or training ends with its bursts before idle is
entered, and a request written while idle is requested or in effect runs after the exit. The README
(section Logic) and ``doc/logic.md`` give the training in full.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - DQ[7:0]
     - bidirectional pad
     - POD data, 48 Ohm pull-down driver, 60 Ohm termination to VDD when odt_en is set
   * - DQS_t, DQS_c
     - input pads
     - differential read strobe, 60 Ohm termination on each leg
   * - RZQ
     - pad
     - 240 Ohm reference resistor to ground for ZQ calibration
   * - VDD, VSS
     - supply
     - 0.7 V +-5 %. The lane measures the DQ path, the strobe path, the Vref ladder and the dummy
       delay lines on separate supplies
   * - clk_word
     - input
     - 500 MHz word clock
   * - clk_fast
     - input
     - 1 GHz clock in phase with clk_word, for the half-words and the FIFOs' pointer synchronisers
   * - rst_n
     - input
     - synchronous reset, active low, held for at least two word clocks
   * - reg_addr[7:0], reg_write, reg_wdata[15:0], reg_rdata[15:0]
     - register port
     - word-clock register access with a combinational read (see Registers)
   * - tx_half[63:0], gate_half[7:0], first_half
     - output
     - 8 b half-words of the 8 DQ (DQ k at [8k +: 8], bit 0 first) and of the strobe gate for the
       serialisers on the 1 GHz clock, and the flag of the words' low halves
   * - tx_burst, burst_next
     - output
     - burst data flag and the announcement one word before a burst

Registers
---------

The register port is 8 b address and 16 b data on the word clock, and a read is combinational.
While a sequencer writes a kind of code (ZQ codes, gate, latency, Vref, delay or trims), a port
write to that kind in the same cycle is dropped, and every write to CONTROL also writes bits 8 to
10.

.. list-table::
   :header-rows: 1

   * - Address
     - Field
     - Reset
     - Meaning
   * - 0x00 CONTROL
     - [0] request_zq
     - 0
     - write 1 to run ZQ calibration (pulse, reads 0)
   * -  
     - [1] request_offset
     - 0
     - write 1 to run offset calibration (pulse)
   * -  
     - [2] request_gate
     - 0
     - write 1 to run gate training (pulse)
   * -  
     - [3] request_read
     - 0
     - write 1 to run read training (pulse)
   * -  
     - [4] request_all
     - 0
     - write 1 to run ZQ, offset, gate and read in order (pulse)
   * -  
     - [5] clear
     - 0
     - write 1 to clear the failure flags, trim_rail, error and bit counters, rx_lost and EXIT_ERRORS (pulse)
   * -  
     - [8] prbs_on
     - 0
     - run PRBS bursts while no calibration is busy
   * -  
     - [9] idle_request
     - 0
     - enter idle while set, once a running calibration has ended, and leave it when cleared;
       requests written meanwhile run after the exit
   * -  
     - [10] latency_auto
     - 1
     - gate training also writes rx_latency and LATENCY_OFFSET
   * - 0x01 STATUS
     - [0] busy
     - 0
     - a calibration is running or requested (the whole register is read only)
   * -  
     - [1] zq_fail
     - 0
     - last ZQ calibration failed
   * -  
     - [2] train_fail
     - 0
     - gate_fail, read_fail or timed_out
   * -  
     - [3] rx_lost
     - 0
     - a DQ showed a run no PRBS7 holds, or a missing word
   * -  
     - [4] trim_rail
     - 0
     - any bit of TRIM_RAIL
   * -  
     - [5] asleep
     - 0
     - in idle, enables off
   * -  
     - [6] awake
     - 0
     - enables on and t_wake passed, bursts may run
   * -  
     - [8] gate_fail
     - 0
     - last gate training failed
   * -  
     - [9] read_fail
     - 0
     - last read training failed
   * -  
     - [10] timed_out
     - 0
     - a training step ran past train_timeout
   * - 0x02 ZQ
     - [5:0] zqpd
     - 40
     - driver pull-down code
   * -  
     - [13:8] zqpu
     - 40
     - termination pull-up code (true polarity)
   * - 0x03 GATE
     - [5:0] gate_open
     - 6
     - gate opening in UI into the announcement word
   * - 0x04 LATENCY
     - [5:0] rx_latency
     - 3
     - bit latency base, to which each DQ's offset adds
   * - 0x05 BURST
     - [6:0] burst_length
     - 8
     - data words a burst (0 is taken as 1, gate training uses 3)
   * - 0x06 WAKE
     - [15:0] t_wake
     - 128
     - word clocks from the enables to the first burst (256 ns)
   * - 0x07 ZQ_TIMEOUT
     - [15:0] zq_timeout
     - 2048
     - word clocks for the whole ZQ calibration
   * - 0x08 TRAIN_TIMEOUT
     - [15:0] train_timeout
     - 256
     - limit per training step in units of 1024 word clocks
   * - 0x09 DWELL
     - [15:0] vref_dwell
     - 100
     - word clocks after every Vref change in read training (200 ns)
   * - 0x0a ZQ_SETTLE
     - [7:0] zq_settle
     - 16
     - word clocks after a ZQ code change, before the fixed 4
   * - 0x0b CAL_BURSTS
     - [7:0] cal_bursts
     - 4
     - bursts per offset measurement (0 is taken as 1)
   * - 0x0c VREF_GRID
     - [6:0] grid_first
     - 30
     - first Vref code of the coarse grid
   * -  
     - [11:8] grid_count
     - 6
     - Vref codes in the coarse grid
   * -  
     - [15:12] grid_step
     - 0
     - grid step, 0 stands for 16
   * - 0x0d TRIM_RAIL
     - [15:0]
     - 0
     - bit 2k is the even sampler of DQ k and bit 2k+1 the odd one, set when its trim search reached 0 or 127 (read only)
   * - 0x0e EXIT_ERRORS
     - [7:0]
     - 0
     - bit errors in the first word after the last idle exit, summed over DQ (read only)
   * - 0x0f BITS_LOW
     - [15:0]
     - 0
     - bits compared on each DQ, low half, saturating (read only)
   * - 0x10 BITS_HIGH
     - [15:0]
     - 0
     - bits compared on each DQ, high half (read only)
   * - 0x11 LATENCY_OFFSET
     - [2k+1:2k]
     - 1
     - offset of DQ k, whose bit latency (decisions dropped before burst bit 0) is rx_latency plus
       the offset; gate and read training write it
   * - 0x18 + k
     - [15:0] errors
     - 0
     - bit errors of DQ k, saturating (read only)
   * - 0x20 + 4k
     - [6:0] vref
     - 78
     - Vref code of DQ k (78 is 0.77 VDD)
   * - 0x21 + 4k
     - [7:0] delay
     - 128
     - strobe delay code of DQ k
   * - 0x22 + 4k
     - [6:0] trim_even
     - 64
     - trim of the sampler on rx_clk rising (64 is zero)
   * - 0x23 + 4k
     - [6:0] trim_odd
     - 64
     - trim of the sampler on rx_clkb rising
   * - 0x40 + 2k
     - [7:0], [15:8]
     - 0
     - first and last passing delay code of DQ k from read training, 0 from the start of a gate
       training (read only)
   * - 0x41 + 2k
     - [6:0], [14:8]
     - 0
     - lowest and highest passing Vref code of DQ k from read training, 0 from the start of a gate
       training (read only)

Writes to STATUS and to the fields marked read only are ignored, and unused bits read 0.

DRAM timing
-----------

The strobe gate is serialised like data, so it opens and closes in steps of 1 UI, and it must do
so while the strobe is static. The DQ path carries no matched delay, so the sampler clock edges that
take burst bit 0 come from edges of the toggling preamble, and each DQ's deserialiser drops its own
bit latency in decisions (rx_latency plus its offset) after the gate opens. The slice therefore needs the whole toggling preamble
from the DRAM.

.. list-table::
   :header-rows: 1

   * - Item
     - Requirement
   * - UI, tCK
     - 125 ps, tCK = 250 ps
   * - DQS against DQ at the DRAM pins
     - edge-aligned, burst bit 0 on a rising DQS_t edge
   * - Static preamble
     - 2 tCK with DQS_t low and DQS_c high
   * - Toggling preamble
     - 6 tCK, in the last 16 UI of the announcement word
   * - Burst
     - burst_length words of 16 UI (BURST, reset 8)
   * - Toggling postamble
     - 6 tCK, which delivers the last word to the deserialiser (it needs two rx_clk edges after the word's last decision)
   * - Static postamble
     - 2 tCK with DQS_t low and DQS_c high, then both legs released
   * - Gate opening and closing
     - trained into the middle of the static preamble, closing in the middle of the static
       postamble, 1 UI resolution
   * - Burst spacing
     - the next announcement no earlier than 4 words after the word in which the gate closes
   * - t_wake
     - 128 word clocks (256 ns) from odt_en and rx_en to the first burst (WAKE)

Figures at every corner
-----------------------

The row table in this section and the lane code, lane figure and model tables after it are from
the sign-off run of commit b8ef0cd (``.ci/run`` on a clean clone, SIGNOFF OPEN with flow_cells the
one row open, out of reach). The rows with wirescale 2 hold every wire load doubled. Lane and block figures are from
the schematic. Model figures come from the real-number model with parameters characterised on the
schematic at the same corner in the same run. Rows not built yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench, source
   * - prbs_errors_tt
     - at most 0 bits
     - 0
     -  
     -  
     -  
     - lane: schematic
   * - prbs_errors
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0
     - lane: schematic
   * - prbs_bits
     - at least 127 bits
     - 128
     - 128
     - 128
     - 128
     - lane: schematic
   * - eye_height
     - at least 80 mV
     -  
     - 354.7
     - 420.7
     -  
     - lane: schematic
   * - eye_width
     - at least 0.5 UI
     -  
     - 0.8815
     - 0.8899
     -  
     - lane: schematic
   * - energy
     - at most 1.0 pJ
     - 0.5943
     -  
     -  
     -  
     - lane: schematic
   * - energy_stretch
     - at most 0.7 pJ
     - 0.5943
     -  
     -  
     -  
     - lane: schematic
   * - eye_width_wire2x
     - at least 0.5 UI
     -  
     - 0.8727
     - 0.8806
     -  
     - lane: schematic
   * - eye_height_wire2x
     - at least 80 mV
     -  
     - 354.5
     - 421.2
     -  
     - lane: schematic
   * - model_eye_height
     - at most 20 %
     - 9.461
     - 4.912
     - 13.42
     - 15.47
     - lane: model against the schematic
   * - model_eye_width
     - at most 20 %
     - 0.3473
     - 0.0464
     - 0.76
     - 0.1246
     - lane: model against the schematic
   * - preamp_bw
     - at least 6.0 GHz
     -  
     - 19.38
     - 21.39
     -  
     - preamp_ac: schematic
   * - preamp_bw_ratio
     - at least 2.0 x
     -  
     - 2.185
     - 2.274
     -  
     - preamp_ac: schematic
   * - driver_impedance
     - at least 43.2 Ohm
     - 48.05
     - 47.73
     - 47.8
     - 47.87
     - zq: schematic
   * - odt_impedance
     - at least 54.0 Ohm
     - 60
     - 60.24
     - 59.82
     - 60.5
     - zq: schematic
   * - rx_offset
     - at most 12 mV
     - 2.586
     - 2.824
     - 2.924
     - 3.247
     - offset: schematic, codes and eye centre from the model
   * - rx_offset_mismatch
     - at most 12 mV
     - 4.024
     -  
     -  
     -  
     - offset_mc: schematic, codes and eye centre from the model
   * - delay_step
     - at most 6 ps
     -  
     - 4.255
     - 3.678
     -  
     - delay: schematic
   * - delay_range
     - at least 125 ps
     -  
     -  
     -  
     - 279.8
     - delay: schematic
   * - delay_monotonic
     - at least 0.0 ps
     - 1.086
     - 1.526
     - 1.409
     - 0.7555
     - delay: schematic
   * - delay_step_wire2x
     - at most 6 ps
     -  
     - 4.782
     - 4.279
     -  
     - delay: schematic
   * - delay_range_wire2x
     - at least 125 ps
     -  
     -  
     -  
     - 244.6
     - delay: schematic
   * - idle_exit
     - at most 0 bits
     - 0
     - 0
     - 0
     - 0
     - model: model, parameters from the schematic
   * - sampling_margin
     - at least 0.2 UI
     -  
     - 0.5526
     - 0.5753
     -  
     - model: model, parameters from the schematic
   * - logic_failures
     - at most 0 checks
     - 0
     -  
     -  
     -  
     - logic: logic on the model, committed parameter files
   * - logic_cases
     - at least 5 cases
     - 41
     -  
     -  
     -  
     - logic: logic on the model, committed parameter files
   * - reset_unknowns
     - at most 0 bits
     - 0
     -  
     -  
     -  
     - reset: RTL in Icarus
   * - flow_setup_slow
     - at least 0 ns
     - 0.0168
     -  
     -  
     -  
     - flow: routed layout, OpenRCX parasitics
   * - flow_hold_slow
     - at least 0 ns
     - 0.0301
     -  
     -  
     -  
     - flow: routed layout, OpenRCX parasitics
   * - flow_setup_fast
     - at least 0 ns
     - 0.0685
     -  
     -  
     -  
     - flow: routed layout, OpenRCX parasitics
   * - flow_hold_fast
     - at least 0 ns
     - 0.0138
     -  
     -  
     -  
     - flow: routed layout, OpenRCX parasitics
   * - flow_violations
     - at most 0 markers
     - 0
     -  
     -  
     -  
     - flow: routed layout
   * - sampling_margin_wire2x
     - at least 0.2 UI
     -  
     - 0.5117
     - 0.5436
     -  
     - lane: model, parameters from the lane's own characterisation on the schematic
   * - idle_exit_drift
     - at most 0 bits
     -  
     - 0
     - 0
     -  
     - model: model, parameters from the schematic
   * - flow_cells
     - at most 8000 cells
     - 14345
     -  
     -  
     -  
     - flow: the flow's synthesis, not met (signoff/pending)
   * - flow_flip_flops
     - at most 2400 cells
     - 2372
     -  
     -  
     -  
     - flow: the flow's synthesis
   * - delay_window
     - at least 243 ps
     -  
     -  
     -  
     - 279.8
     - delay: schematic
   * - lane_duty
     - at most 6 ps
     - 0.08845
     - 0.584
     - 0.4716
     - 0.07419
     - lane: schematic
   * - placement
     - at most 5 ps
     - 3.487
     - 3.731
     - 4.09
     - 1.551
     - lane: schematic
   * - placement_wire2x
     - at most 5 ps
     -  
     - 3.243
     - 3.245
     -  
     - lane: schematic
   * - margin_after_drift
     - at least 0.2 UI
     -  
     -  
     - 0.2852
     -  
     - model: model, parameters from the schematic
   * - margin_after_drift_hot
     - at least 0.2 UI
     -  
     - 0.3702
     -  
     -  
     - model: model, parameters from the schematic

The transistor lane (DQ 7, the far spine tap) at every corner, trained by the logic on the model.
The front end and both samplers carry 15 mV of delvtrand on each input pair (ppp); the bench measures
their offsets on transistors and the logic calibrates and trains on the model with them. Codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vref
     - Delay
     - Trim even, odd
     - rx_latency, DQ 7 latency
     - Front end, even, odd sampler offset (mV)
   * - tt
     - 71
     - 37
     - 93, 93
     - 7, 8
     - +15.0, -15.4, -15.4
   * - ss_hot
     - 71
     - 42
     - 90, 90
     - 5, 6
     - +15.0, -14.6, -14.6
   * - ss_cold
     - 72
     - 32
     - 97, 97
     - 6, 7
     - +15.0, -14.6, -14.6
   * - ff_cold
     - 71
     - 69
     - 95, 95
     - 8, 9
     - +15.0, -14.6, -14.6

Figures on the schematic, with the model for comparison (a sampler's position is its sampling
instant, the clock crossing plus the characterised
samp_tsample, against the eye centre at the preamplifier output; negative is early):

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye (mV, UI)
     - Even, odd sampler from the eye centre (ps)
     - clk high, low (ps)
     - clkb high, low (ps)
     - Capture slack (ps)
     - Energy (pJ/bit)
     - Model eye (mV, UI)
     - Model error height, width (%)
   * - tt
     - 393.1, 0.890
     - -2.2, -3.5
     - 124.9, 124.7
     - 124.8, 124.7
     - 91.5
     - 0.594
     - 430.3, 0.893
     - 9.5, 0.3
   * - ss_hot
     - 354.7, 0.881
     - -2.1, -3.7
     - 125.4, 124.3
     - 124.5, 125.2
     - 79.9
     - 0.540
     - 372.1, 0.882
     - 4.9, 0.0
   * - ss_cold
     - 420.7, 0.890
     - -2.8, -4.1
     - 125.5, 124.5
     - 125.3, 124.7
     - 85.9
     - 0.533
     - 477.1, 0.897
     - 13.4, 0.8
   * - ff_cold
     - 361.2, 0.888
     - -0.4, -1.6
     - 125.0, 124.9
     - 124.9, 125.0
     - 98.8
     - 0.657
     - 417.1, 0.889
     - 15.5, 0.1
   * - ss_hot, wire loads doubled
     - 354.5, 0.873
     - -1.3, -3.2
     - 125.5, 124.2
     - 124.2, 125.5
     - 69.4
     - 0.547
     - 372.0, 0.875
     - 4.9, 0.3
   * - ss_cold, wire loads doubled
     - 421.2, 0.881
     - -1.1, -3.2
     - 124.9, 125.1
     - 125.8, 124.2
     - 76.4
     - 0.542
     - 477.2, 0.891
     - 13.3, 1.1

Energy at tt is 0.594 pJ/bit. The DQ takes 0.515 pJ (serialiser and driver 0.011, termination and
receiver 0.504), and one eighth of the strobe path and the Vref ladder adds 0.079 pJ. The budget
script (``make budget``) builds the same split from the blocks' currents and capacitances; its
figure of 0.591 pJ/bit was made for commit 520c977's cells.

The model bench, eight DQ trained with the worst-sign 15 mV pair offsets; the margins after drift
are over a PRBS stretch after an idle exit with 10 C colder and 5 mV up, then 10 C hotter and 5 mV
down. The drift tables hold codes 0, 128 and 192, and the drift runs and drifted exits run only at
the slow corners, where the drift rows are held:

.. list-table::
   :header-rows: 1

   * - Corner
     - margin_ui
     - PRBS errors / bits
     - idle_exit_errors
     - idle_exit_errors_drift
     - Margin after drift, colder and hotter (UI)
     - Pad eye (mV)
     - Training (us)
   * - tt
     - 0.575
     - 0 / 4512
     - 0
     - not run
     - not run
     - 82.4
     - 165.3
   * - ss_hot
     - 0.552
     - 0 / 4528
     - 0
     - 0
     - 0.370, 0.401
     - 72.8
     - 165.3
   * - ss_cold
     - 0.575
     - 0 / 4512
     - 0
     - 0
     - 0.285, 0.339
     - 76.6
     - 165.3
   * - ff_cold
     - 0.601
     - 0 / 4528
     - 0
     - not run
     - not run
     - 74.1
     - 165.3

Drift without retraining. The strobe path drifts against the data path by more at a higher delay
code, so the model takes the drift per C and per mV at codes 0, 128 and 192 from its
characterisation and interpolates at each DQ's code. From the model bench of the same run, the
slice must be retrained before 10 C and 5 mV together, 23 C at a steady supply or 13 mV at a steady
temperature (README, Results, which gives the drift table and the runs behind it). One transistor lane run outside the
sign-off checks the temperature step at ss_cold: the logic trained on the model characterised at
-40 C and 0.665 V, and the lane ran on those codes at -20 C (``benches/lane.py
--trained-at=-40,0.665`` with the corner's header at ``.temp -20``, schematic, commit cac8da6). DQ 7 trained to code 75. Against the lane of the sign-off run, trained
and run at -40 C on the same cells and codes, the samplers moved late by 19.4 ps (even -0.55 to
+18.89 ps, odd -1.79 to +17.55 ps from the eye centre), where the model bench's table gives 21.2 ps
for 20 C at code 75. The 128 compared bits had no error, and the eye was 414 mV high and 0.883 UI
wide. The run took 22.4 CPU-minutes.

ZQ calibration by the logic on the model, measured on transistors at VDD/2:

.. list-table::
   :header-rows: 1

   * - Corner
     - zqpu, zqpd
     - Driver (Ohm), over 0.2 to 0.8 VDD
     - Termination (Ohm), over 0.2 to 0.8 VDD
   * - tt
     - 40, 40
     - 48.1, 47.5 to 49.0
     - 60.0, 59.3 to 61.0
   * - ss_hot
     - 50, 49
     - 47.7, 46.9 to 49.2
     - 60.2, 59.0 to 62.0
   * - ss_cold
     - 46, 46
     - 47.8, 47.1 to 49.0
     - 59.8, 59.0 to 61.0
   * - ff_cold
     - 32, 33
     - 47.9, 47.5 to 48.5
     - 60.5, 60.1 to 61.1

Strobe delay line in the lane's strobe path, from the DRAM's strobe source through the channel,
pads, termination and dqs_rx (bench delay; the phase error is clkb's rise after a rising strobe
edge less clk's rise after a falling one, over the code):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step (ps)
     - Smallest step (ps)
     - Range (ps)
     - Duty error over code (ps)
     - Phase error over code (ps)
   * - tt
     - 2.42
     - 1.09
     - 497.3
     - 0.93
     - -1.53 to -0.18
   * - ss_hot
     - 4.26
     - 1.53
     - 846.8
     - 2.55
     - -3.27 to +1.12
   * - ss_cold
     - 3.68
     - 1.41
     - 757.9
     - 1.72
     - -1.86 to +0.11
   * - ff_cold
     - 1.51
     - 0.76
     - 279.8
     - 0.52
     - -0.49 to +0.14
   * - ss_hot, wire loads doubled
     - 4.78
     - 1.93
     - 757.7
     - 2.75
     - -4.06 to +0.11
   * - ss_cold, wire loads doubled
     - 4.28
     - 1.84
     - 679.0
     - 2.13
     - -2.39 to -0.54
   * - ff_cold, wire loads doubled
     - 1.72
     - 0.63
     - 244.6
     - 0.74
     - -0.37 to +0.15

Residual receiver offset at the pad after offset calibration and Vref training, with the 15 mV
pair offsets in the worst of the eight sign combinations:

.. list-table::
   :header-rows: 1

   * - Corner
     - residual_mv (worst sign)
   * - tt
     - 2.59 (npp)
   * - ss_hot
     - 2.82 (nnp)
   * - ss_cold
     - 2.92 (npn)
   * - ff_cold
     - 3.25 (ppn)

With seeded mismatch on every receiver device at tt (bench offset_mc) the residual is worst 4.02 mV, mean 1.67 mV,
standard deviation 0.90 mV over seeds 1 to 20 (worst seed 17).

Plots
-----

.. figure:: plots/eyes_corners.png

   Preamplifier output of the transistor lane at the four corners, 128 PRBS7 bits each (schematic,
   run of commit a9c4696, made by ``benches/plot_eye.py``).

.. figure:: plots/eyes_wire2x.png

   The same at ss_hot and ss_cold with every wire load doubled.

.. figure:: plots/margin_ss_hot.png

   Margin scan of the model at ss_hot: the strobe moved with every trained code held, PRBS7 errors
   over eight DQ, and the estimated bathtub from the setup and hold margins at the trained point
   with 2 ps rms jitter (model, parameters from ``model/params/ss_hot.txt``, made by
   ``benches/plot_margin.py``, logic of commit 520c977). The scan is error-free over 96 ps
   (0.77 UI). The estimate, from the worst setup and the worst hold margin over the eight DQ and
   both samplers, is 66.8 ps (0.53 UI) wide at 1e-12, and margin_ui, twice the smaller of the two,
   is 0.509 UI.

.. figure:: plots/training_tt.png

   Codes against time while the logic trains on the model at tt (made by
   ``benches/plot_training.py`` from ``model/params/tt.txt``).

.. figure:: plots/pipeak_budget.png

   Transfer function of the pi-peaking load from the network's equations: the reference network
   with Cg/Cd = 3, and the built load with its Q resistors and coil capacitance at tt, ss and ff,
   each against its own load with the coils shorted (budget script, ``make budget``).

Logic layout
------------

The logic with its 16:8 transmit stage (``lyspod_top``) is the slice's only drawn block. It goes
through the kit's stock OpenROAD flow (``flow/run.py``, configuration and constraints in ``flow/``)
on the ASAP7 LVT cells, from the RTL to a routed layout, and is timed on OpenRCX parasitics at the
slow and the fast Liberty corner with a 5 % cell derate. The sign-off runs it as bench ``flow``.
Figures from the flow bench of the sign-off run of commit b8ef0cd (routed layout):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - cells after synthesis
     - 14345 (row flow_cells, at most 8000: not met, out of reach, ``signoff/pending``), 2026 um2
     - the flow's Yosys on the slow LVT Liberty
   * - flip-flops after synthesis
     - 2372 (row flow_flip_flops, at most 2400)
     - the same report
   * - design area after routing
     - 2144 um2, 42 % utilisation
     - the flow's final report
   * - worst setup slack, 5 % cell derate
     - +16.8 ps slow, +68.5 ps fast
     - OpenSTA on OpenRCX parasitics
   * - worst hold slack, 5 % cell derate
     - +30.1 ps slow, +13.8 ps fast
     - the same
   * - detailed-route violations
     - 0 (3282, 281, 144, 1, 0 after passes 1 to 5)
     - the router's DRC report and log
   * - CPU time, wall time
     - 97.2 CPU minutes (detailed routing 80.5), 32.5 minutes in the flow's steps on up to 4 threads beside the other benches
     - the flow's processes and its elapsed-time log

The final timing matches no SPEF record of 96 nets of the sampler clock trees, whose names come
from the bus ports ``rx_clk[k]`` and ``rx_clkb[k]``, so those nets are timed without wire
parasitics. With the flow's placement estimate on every net instead, the worst slacks were +13.4 ps
setup at the slow corner and +10.2 ps hold at the fast corner on the routed result of 849b297
(OpenSTA with the 5 % derate), which was not made again on b8ef0cd.

.. figure:: plots/logic_layout.png

   Routing layers M2 to M7 of the routed ``lyspod_top`` from the same run (``flow/plot_layout.py``).

Doubled wire loads
------------------

No analog block is drawn on this kit, so every local net carries an estimated 0.15 fF of wire
(and the spine its own RC), scaled by wirescale. The read path at both slow corners with
wirescale 1 and 2, from the same sign-off run (lane and delay benches, schematic, and the model's
margin on the lane's own characterisation):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_hot, wirescale 2
     - ss_cold
     - ss_cold, wirescale 2
   * - Eye height at the preamplifier output (mV)
     - 361.8
     - 361.9
     - 424.2
     - 424.8
   * - Eye width (UI)
     - 0.840
     - 0.831
     - 0.856
     - 0.847
   * - Even, odd sampler from the eye centre (ps)
     - +1.8, +6.3
     - +2.8, +6.4
     - +2.7, +4.4
     - +1.1, +1.5
   * - clk high, low (ps)
     - 133.2, 116.5
     - 133.1, 116.7
     - 130.0, 119.9
     - 129.4, 120.5
   * - Capture slack (ps)
     - 76.3
     - 67.0
     - 84.5
     - 77.1
   * - Delay step, largest (ps)
     - 4.25
     - 4.80
     - 3.68
     - 4.26
   * - Delay range (ps)
     - 846.7
     - 757.7
     - 757.9
     - 679.0
   * - Duty error over code (ps)
     - 3.73
     - 3.15
     - 2.56
     - 2.20
   * - Spine skew, tap 0 to 7 (ps)
     - 136.6
     - 245.1
     - 122.3
     - 223.4
   * - Sampling margin, model (UI)
     - 0.509
     - 0.514
     - 0.584
     - 0.547
   * - Energy (pJ/bit)
     - 0.542
     - 0.548
     - 0.534
     - 0.540

When every wire load doubles, the eye at the preamplifier output keeps its height and loses about
0.01 UI of width, and both samplers stay within 6.4 ps of the eye centre. The sampling margin falls
by 0.037 UI at ss_cold (0.584 to 0.547) and rises by 0.004 UI at ss_hot (0.509 to 0.514), where
the trained delay codes land at other points of the delay grid (DQ 7 at code 65 against 82) and
the worst DQ moves from DQ 4 to DQ 2, and the capture
slack falls by 7 to 9 ps. The largest delay step grows by 0.55 to 0.58 ps and stays under the 6 ps row, and the range
shrinks by about 10 % but still covers the delay window (row delay_range_wire2x at ff_cold). The
spine delay from tap 0 to tap 7 grows from 137 to 245 ps at ss_hot, which read training takes up in
each DQ's delay code. Energy rises by 0.006 pJ/bit. No block needed mending for the doubled loads.

Crossed corners
---------------

The locked corners pair slow transistors with slow passives at the low supply, and fast transistors
with fast passives at the high supply. We ran each block's short bench once, outside the sign-off,
at the crossings that the specification's ranges allow. The runs used the development tree between
commits 30c1b5e and b0ada95, whose circuits are those of the sign-off run above, and every figure
is from the schematic. The three rows of benches that hold the Vref selector (tb_vref,
tb_preamp_tran and lane_startup) were run again on the circuits of 0f14204, which has the two-level
selector, in the same way.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, supply
     - Passives
     - ``signoff sim`` options
   * - X1
     - ss, -40 C, 0.735 V
     - slow (1.15)
     - ``--corner ss_cold --at vdd=0.735``
   * - X2
     - ss, 105 C, 0.735 V
     - slow (1.15)
     - ``--corner ss_hot --at vdd=0.735``
   * - X3
     - ff, 105 C, 0.665 V
     - fast (0.85)
     - ``--corner ff_cold --at temp=105 --at vdd=0.665``
   * - X4
     - ss, 105 C, 0.665 V
     - fast (0.85)
     - ``--corner ss_hot --at rscale=0.85 --at cscale=0.85 --at lscale=0.85``
   * - X5
     - ss, -40 C, 0.665 V
     - fast (0.85)
     - ``--corner ss_cold --at rscale=0.85 --at cscale=0.85 --at lscale=0.85``
   * - X6
     - ff, -40 C, 0.735 V
     - slow (1.15)
     - ``--corner ff_cold --at rscale=1.15 --at cscale=1.15 --at lscale=1.15``

``signoff sim`` refuses a passive scale for a bench written as a plain deck when the deck's own
text does not use it, even where its cells do (the coils of preamp_ac sit in rx_pipeak). At X4 to
X6 the decks of preamp_ac, tb_preamp_tran, tb_sampler, tb_strobe and tb_vref were therefore run
with ngspice directly, from the deck that ``signoff sim`` wrote at the nearest crossing with the
parameters set by hand. The same procedure reproduces the sign-off's preamp_ac figures at ss_hot
exactly (19.4035 GHz, ratio 2.18962).

.. list-table::
   :header-rows: 1

   * - Bench: figures
     - X1
     - X2
     - X3
     - X4
     - X5
     - X6
   * - preamp_ac: bandwidth (GHz), ratio
     - 21.3, 2.25
     - 19.4, 2.17
     - 21.3, 2.28
     - 25.7, 2.49
     - 26.8, 2.50
     - 17.4, 2.07
   * - zq: driver, termination (Ohm)
     - 49.1, 60.9
     - 48.6, 60.6
     - 48.3, 60.2
     - 48.4, 61.2
     - 48.5, 60.5
     - 47.6, 60.0
   * - delay: largest step (ps), range (ps)
     - 3.13, 656
     - 3.70, 747
     - 1.86, 357
     - 3.09, 592
     - 2.77, 529
     - 1.92, 402
   * - delay: smallest step (ps)
     - 1.32
     - 1.48
     - 0.92
     - 1.52
     - 1.39
     - 0.76
   * - tb_drv: driver (Ohm), released leakage (uA)
     - 48.0, 0.00622
     - 47.6, 1.17
     - 48.3, 2.48
     - 48.4, 1.07
     - 48.5, 0.00486
     - 47.6, 0.0139
   * - tb_odt: termination (Ohm), leakage (uA)
     - 59.5, 0.0026
     - 60.6, 4.42
     - 60.2, 6.09
     - 59.7, 3.9
     - 60.5, 0.00212
     - 60.0, 0.00466
   * - tb_ser_mux8: wrong bits, latch hold (ps)
     - 0, 13.8
     - 0, 15.8
     - 0, 12.4
     - 0, 17.6
     - 0, 15.7
     - 0, 10.0
   * - tb_channel: far-end eye (mV, ps)
     - 285, 76
     - 285, 76
     - 299, 90
     - 299, 90
     - 299, 90
     - 285, 76
   * - tb_preamp_tran: eye (mV, UI), Vref wander (mV)
     - 457, 0.952, 3.73
     - 399, 0.976, 3.22
     - 322, 0.968, 4.64
     - 326, 0.976, 4.02
     - 361, 0.888, 4.44
     - 452, 0.960, 4.03
   * - tb_sampler: decision errors, smallest input (mV)
     - 0, 0.5
     - 0, 0.5
     - 0, 0.5
     - 0, 0.5
     - 0, 0.5
     - 1, 1.0
   * - tb_strobe: latency (ps), duty error at clk (ps)
     - 182, 3.0
     - 209, 1.5
     - 169, 1.8
     - 234, -2.2
     - 205, 1.1
     - 138, 3.1
   * - tb_vref: settling tau up, down (ns)
     - 6.48, 6.57
     - 6.90, 7.01
     - 3.64, 3.74
     - 5.59, 5.65
     - 5.74, 5.78
     - 4.53, 4.72
   * - lane_startup, wirescale 2: sampler edges, Vref error (mV)
     - 4, 2.02
     - 3, 1.95
     - 5, 1.97
     - 3, 2.19
     - 4, 2.03
     - 6, 1.90

Every row figure meets its row's limit at every crossing, although the rows are locked to other
corners. The closest are the preamplifier's bandwidth ratio at X6 (2.07 against 2.0), where fast
transistors meet slow coils and capacitors, and the termination's code range at X4 (64.3 Ohm at
the top of the range against 66). Outside the rows, the fast process at 105 C and 0.665 V (X3)
shows the largest leakage of the released driver (2.48 uA) and termination (6.10 uA), the lowest
DC gain of the preamplifier (1.83) with almost no peaking, and the smallest transient eye at the
preamplifier output (322 mV). At X6 the sampler needs 1 mV of input at a 600 mV common mode,
against 0.5 mV everywhere else, which is above the lane's common mode of 0.47 to 0.59 V.
lane_startup with doubled wire loads started at every crossing, with 3 to 6 sampler clock edges
after the strobe starts toggling and Vref within 1.9 to 2.2 mV of its start value.

tb_delay failed at every corner, crossing or not. Its bare delay line was powered from a net named
like the ``vdd`` parameter, which ngspice replaces beyond about the hundredth node of an instance
line, so the line had no supply, and its floating switch plates had no DC path. The bench now
powers the line from its own net and sets rshunt as the lane does (design notes, Strobe). No block
stopped working at a crossing, so no crossing became a row of our own.

Trained lane at the crossings
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The transistor lane with its model comparison (bench lane, which calibrates and trains the logic on
the model of its own characterisation, then runs the transistor lane with 15 mV pair offsets on
DQ 7) ran once at every crossing with every wire load doubled, outside the sign-off, on commit
cac8da6 (``signoff sim signoff/lyspodslice.toml lane`` with the options above and ``--at
wirescale=2``). At X1 the characterisation's operating point of the far pad needed source
stepping, so X1 ran on cac8da6 with the retry of the levels deck that the next commit adds
(design notes, Lane). Every figure is from the schematic, with the model for comparison:

.. list-table::
   :header-rows: 1

   * - Crossing
     - PRBS errors / bits
     - Eye (mV, UI)
     - Even, odd sampler from the eye centre (ps)
     - Duty error (ps)
     - Model error height, width (%)
     - Model margin_ui (worst DQ)
     - DQ 7 delay code
   * - X1
     - 0 / 128
     - 456.7, 0.880
     - -1.4, -3.7
     - 0.54
     - 10.3, 0.7
     - 0.523 (DQ 2)
     - 67
   * - X2
     - 0 / 128
     - 386.8, 0.867
     - +1.0, -2.1
     - 0.83
     - 5.0, 0.0
     - 0.528 (DQ 7)
     - 64
   * - X3
     - 0 / 128
     - 328.4, 0.883
     - +0.5, -1.3
     - 0.19
     - 6.7, 0.3
     - 0.585 (DQ 1)
     - 121
   * - X4
     - 0 / 128
     - 323.6, 0.877
     - -0.1, -1.4
     - 1.22
     - 9.0, 1.7
     - 0.576 (DQ 4)
     - 41
   * - X5
     - 0 / 128
     - 322.8, 0.892
     - -0.6, -2.1
     - 0.56
     - 21.4, 2.0
     - 0.603 (DQ 5)
     - 39
   * - X6
     - 0 / 128
     - 465.3, 0.877
     - -3.2, -4.7
     - 0.36
     - 7.7, 0.2
     - 0.531 (DQ 2)
     - 99

Every crossing carries PRBS with no error. The model misses its 20 % once: at X5 its eye is 21.4 %
taller than the lane's, because the lane's pi-peaked preamplifier output overshoots less on its
low side than the model's linear fit (-211 against -272 mV at the 1st percentile) while the DC
transfers agree. It stands in signoff/pending and is not mended yet (design notes, Lane).

At X3 and X6, the fast process with a long strobe path, the logic of commit cac8da6 trained every
DQ at one bit latency, so the far DQ kept a window cut short near the bottom of the delay range,
sampled 18 to 22 ps late and kept 0.291 and 0.210 UI of model margin. With a bit latency for each
DQ the lane ran once more at both, with every wire load doubled and the same options, on commit
272fae9 (schematic, with the model for comparison). The rows X3 and X6 above are from that run.
DQ 7 trains to code 121 at bit latency 6 at X3 and to code 99 at bit latency 7 at X6, its samplers
sit +0.5 and -1.3 ps and -3.2 and -4.7 ps from the eye centre, within the 5 ps of row placement,
and the worst model margin is 0.585 and 0.531 UI. The next commit changed the model only for a
driver code that changes while a line is low, which the lane's training does not do.
