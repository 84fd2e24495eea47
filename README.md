# lyspodslice

lyspodslice is a data-slice IP for an AI accelerator that reaches stacked DRAM over a silicon
interposer. A slice carries 8 DQ and a differential strobe at 8 Gb/s per pin on a pseudo-open-drain
(POD) bus. Clocking is half rate, with the strobe at 4 GHz and both of its edges sampling. The
design uses the ASAP7 predictive low-threshold FinFETs (nmos_lvt, pmos_lvt) and covers 0.7 V +-5 %
and -40 to 105 C.

One DQ and the strobe are built at transistor level as hand-written ngspice subcircuits in `spice/`,
and they run as a loopback lane through the project's own interposer channel model in `channel/`.
The logic in `rtl/` is synthesisable SystemVerilog. A real-number model of the whole slice in
`model/` runs with the logic in Verilator and takes its parameters from short block benches run at
each corner by `lyspod/characterise.py`. The logic trains on the model, and the transistor lane then
runs on the codes the logic found there.

The slice as built in the netlists and RTL is shown below. One DQ is drawn, and the strobe path and
the Vref ladder are shared by the eight DQ.

```text
TRANSMIT (DRAM side of the loopback)
  lyspod_logic tx_word --> ser16to8 --> ser_mux8 ------------> drv_pod ---------------> pad_tx 150 fF
  prbs7 per DQ            1 GHz, 8 b   8:1 tree on ck1/2/4    5 x drv_segment, 48 Ohm       |
                                                                                            |
  channel/interposer.sp   interposer3: 2 mm victim line with aggressor lines a and b        |
                                                                                            v
RECEIVE (one DQ)                                                                        pad_rx 150 fF
  odt_pu (4 x odt_segment, 60 Ohm, zqpu) ---------------------------------------------->   |
                                                                                            v
  vref_ladder (128 taps, 0.40 to 1.0 VDD) -> vref_mux (16 x 8 one-hot, 2 pF) -> vref -> rx_front
                                                                              rx_bias, rx_preamp (Rdeg, Cdeg),
                                                                              2 x rx_pipeak (pi-peaking load),
                                                                              Rcm, dummy gates
                                                                                 | outp, outn
                                                           +---------------------+---------------------+
                                                           v                                           v
                                                 rx_sampler even (clk)                       rx_sampler odd (clkb)
                                                 trim_even, 7 b                              trim_odd, 7 b
                                                           | q_even                                    | q_odd
                                                           +---------------------+---------------------+
                                                                                 v
                                                lyspod_deser --> lyspod_fifo --> lyspod_checker (PRBS7)

STROBE (shared)
  DQS_t, DQS_c --> interposer1 per leg --> odt_pu x 2 --> dqs_rx --> dqs_gate <-- gate_word, 1 UI steps
                                                                        | ckg
                         spine: 8 segments of 55 um M7, 16 x spine_rep, taps t0 .. t7
                                                                        | t_k for DQ k
                         dly_line: 8 b, 55 stages of dly_cell / dly_cellp
                                                                        |
                         clk_split --> clk, clkb to the two samplers and the deserialiser

ZQ
  zq_replica (odt_segment on RZQ, odt_segment over drv_segment) -- sense, vref_zq --> zq_cmp --> lyspod_zq

LOGIC (lyspod_top: lyspod_logic, ser16to8 and the Vref decode, 500 MHz word and 1 GHz half-word clocks,
       deserialisers on each DQ's 4 GHz sampler clocks)
  lyspod_regs, lyspod_sequence, lyspod_zq, lyspod_offset, lyspod_gate_train, lyspod_read_train with
  lyspod_ring, lyspod_burst with lyspod_frame, lyspod_deser, lyspod_fifo, lyspod_checker, lyspod_stats,
  lyspod_idle, prbs7 and prbs7_view
  codes out: zqpd, zqpu, vref_fine/coarse, dly_code, trim_even, trim_odd, gate_word, cal, rx_en, odt_en
  taken through the stock OpenROAD flow on ASAP7 LVT cells by the sign-off's bench flow (flow/)
```

## Results

Every table in this section, and the flow figures under Logic layout, are from the sign-off run
`.ci/run` on a clean clone of commit b8ef0cd (`signoff run signoff/lyspodslice.toml`, 63.9 minutes
on 8 cores), whose last line was SIGNOFF OPEN: every row is met but flow_cells, which is out of
reach after six recorded steps and stays in `signoff/pending`, and the three fault reruns passed.
Row reset_vref_selects came with the next commit, 8673cf5, and its figure is from `signoff sim
signoff/lyspodslice.toml reset` on that commit. Rows marked schematic are measured on transistors with no
layout. The model rows come from the real-number model, whose parameters were characterised on
transistors at the same corner in the same run. A cell is empty where the row is not held at that
corner, and rows not measured yet are listed in `signoff/pending`. The rows with wirescale=2 hold
every wire load doubled. The datasheet (`doc/datasheet.rst`) has these figures with the ZQ codes, the
delay line, the receiver offset, the doubled wire loads and the crossed corners.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench, source |
|---|---|---|---|---|---|---|
| prbs_errors_tt: PRBS7 bit errors through pads and channel, transistors, typical corner | at most 0 bits | 0 |  |  |  | lane: schematic |
| prbs_errors: PRBS7 bit errors through pads and channel, transistors, codes from the logic | at most 0 bits | 0 | 0 | 0 | 0 | lane: schematic |
| prbs_bits: PRBS7 bits compared with those sent, transistors | at least 127 bits | 128 | 128 | 128 | 128 | lane: schematic |
| eye_height: differential eye height at the preamplifier output, transistors | at least 80 mV |  | 354.7 | 420.7 |  | lane: schematic |
| eye_width: eye width at the preamplifier output, transistors | at least 0.5 UI |  | 0.8815 | 0.8899 |  | lane: schematic |
| energy: energy per bit with termination and one eighth of the strobe path, transistors | at most 1.0 pJ | 0.5943 |  |  |  | lane: schematic |
| energy_stretch: energy per bit, stretch, transistors | at most 0.7 pJ | 0.5943 |  |  |  | lane: schematic |
| eye_width_wire2x: eye width with every wire load doubled, stretch, transistors | at least 0.5 UI |  | 0.8727 | 0.8806 |  | lane: schematic |
| eye_height_wire2x: eye height with every wire load doubled, transistors, reported | at least 80 mV |  | 354.5 | 421.2 |  | lane: schematic |
| model_eye_height: model against transistors, eye height at the preamplifier output | at most 20 % | 9.461 | 4.912 | 13.42 | 15.47 | lane: model against the schematic |
| model_eye_width: model against transistors, eye width at the preamplifier output | at most 20 % | 0.3473 | 0.0464 | 0.76 | 0.1246 | lane: model against the schematic |
| preamp_bw: preamplifier -3 dB bandwidth with pad and sampler load, transistor AC bench | at least 6.0 GHz |  | 19.38 | 21.39 |  | preamp_ac: schematic |
| preamp_bw_ratio: bandwidth over that of the same stage with its inductors shorted, transistor AC bench | at least 2.0 x |  | 2.185 | 2.274 |  | preamp_ac: schematic |
| driver_impedance: pull-down driver impedance after ZQ calibration by the logic, transistors | at least 43.2 Ohm | 48.05 | 47.73 | 47.8 | 47.87 | zq: schematic |
| odt_impedance: pull-up termination impedance after ZQ calibration by the logic, transistors | at least 54.0 Ohm | 60 | 60.24 | 59.82 | 60.5 | zq: schematic |
| rx_offset: residual offset at the pad after Vref training, worst-sign 15 mV pair offsets, worse of the two samplers, transistors | at most 12 mV | 2.586 | 2.824 | 2.924 | 3.247 | offset: schematic, codes and eye centre from the model |
| rx_offset_mismatch: residual offset at the pad after Vref training, worst of the seeded mismatch samples, transistors | at most 12 mV | 4.024 |  |  |  | offset_mc: schematic, codes and eye centre from the model |
| delay_step: largest strobe delay step, transistors | at most 6 ps |  | 4.255 | 3.678 |  | delay: schematic |
| delay_range: strobe delay range, transistors | at least 125 ps |  |  |  | 279.8 | delay: schematic |
| delay_monotonic: smallest strobe delay step, transistors (negative is a non-monotonic code) | at least 0.0 ps | 1.086 | 1.526 | 1.409 | 0.7555 | delay: schematic |
| delay_step_wire2x: largest strobe delay step with every wire load doubled, transistors, reported | at most 6 ps |  | 4.782 | 4.279 |  | delay: schematic |
| delay_range_wire2x: strobe delay range with every wire load doubled, transistors, reported | at least 125 ps |  |  |  | 244.6 | delay: schematic |
| idle_exit: bit errors in the first word at 8 Gb/s after idle exit with no retraining, model | at most 0 bits | 0 | 0 | 0 | 0 | model: model, parameters from the schematic |
| sampling_margin: estimated sampling margin at 1e-12 with 2 ps rms jitter and 1 mV rms noise, worst DQ, model | at least 0.2 UI |  | 0.5526 | 0.5753 |  | model: model, parameters from the schematic |
| logic_failures: failed checks of the self-checking logic bench around the model | at most 0 checks | 0 |  |  |  | logic: logic on the model, committed parameter files |
| logic_cases: cases run by the logic bench, a calibration that can't succeed among them | at least 5 cases | 41 |  |  |  | logic: logic on the model, committed parameter files |
| reset_unknowns: output bits unknown after reset, Icarus | at most 0 bits | 0 |  |  |  | reset: RTL in Icarus |
| reset_vref_selects: Vref selects of lyspod_top that do not match their DQ's code, at the reset code and at a code of each DQ's own written through the port, Icarus | at most 0 checks | 0 |  |  |  | reset: RTL in Icarus |
| flow_setup_slow: worst setup slack of the routed logic, slow corner | at least 0 ns | 0.0168 |  |  |  | flow: routed layout, OpenRCX parasitics |
| flow_hold_slow: worst hold slack of the routed logic, slow corner | at least 0 ns | 0.0301 |  |  |  | flow: routed layout, OpenRCX parasitics |
| flow_setup_fast: worst setup slack of the routed logic, fast corner | at least 0 ns | 0.0685 |  |  |  | flow: routed layout, OpenRCX parasitics |
| flow_hold_fast: worst hold slack of the routed logic, fast corner | at least 0 ns | 0.0138 |  |  |  | flow: routed layout, OpenRCX parasitics |
| flow_violations: detailed-route violations of the routed logic | at most 0 markers | 0 |  |  |  | flow: routed layout |
| sampling_margin_wire2x: estimated sampling margin at 1e-12 with 2 ps rms jitter and 1 mV rms noise, worst DQ, every wire load doubled, model on the lane bench's own characterisation | at least 0.2 UI |  | 0.5117 | 0.5436 |  | lane: model, parameters from the lane's own characterisation on the schematic |
| idle_exit_drift: bit errors in the first word after idle exit with the temperature moved by 20 C and the supply by 10 mV across idle, no retraining, model | at most 0 bits |  | 0 | 0 |  | model: model, parameters from the schematic |
| flow_cells: standard cells of lyspod_top after synthesis, from the flow's own report, which sets the detailed router's CPU time | at most 8000 cells | 14345 |  |  |  | flow: the flow's synthesis, not met (signoff/pending) |
| flow_flip_flops: flip-flops of lyspod_top after synthesis, from the flow's own report | at most 2400 cells | 2372 |  |  |  | flow: the flow's synthesis |
| delay_window: strobe delay range, one UI plus the widest passing window at ff_cold on the model (107 codes, 117.4 ps), so that every DQ finds a complete window at its own bit latency at any strobe phase, transistors | at least 243 ps |  |  |  | 279.8 | delay: schematic |
| lane_duty: sampler clock duty error in the trained lane, half the difference of high and low time, the worse of clk and clkb, transistors | at most 6 ps | 0.08845 | 0.584 | 0.4716 | 0.07419 | lane: schematic |
| placement: sampling instant of the worse sampler (clock crossing plus the characterised sampling delay) from the eye centre at the preamplifier output, codes from the logic on the model, transistors | at most 5 ps | 3.487 | 3.731 | 4.09 | 1.551 | lane: schematic |
| placement_wire2x: sampling instant of the worse sampler from the eye centre at the preamplifier output, every wire load doubled, transistors | at most 5 ps |  | 3.243 | 3.245 |  | lane: schematic |
| margin_after_drift: estimated sampling margin at 1e-12 with 2 ps rms jitter and 1 mV rms noise, worst DQ, over a PRBS stretch after an idle exit with the temperature moved by 10 C and the supply by 5 mV across idle in either direction, no retraining, model | at least 0.2 UI |  |  | 0.2852 |  | model: model, parameters from the schematic |
| margin_after_drift_hot: the same at the hot slow corner, model | at least 0.2 UI |  | 0.3702 |  |  | model: model, parameters from the schematic |

The lane bench of the same run ran on the codes below, which the logic found on the
model at each corner (DQ 7, the far spine tap). The lane's front end and samplers carry 15 mV of delvtrand on each input pair (ppp),
the bench measures their offsets on transistors, and the logic calibrates and trains with those
offsets on the model, so the trims are the calibrated ones. DQ 7's bit latency is rx_latency plus
its offset, and every DQ trains in its lowest complete eye.

| Corner | zqpd | zqpu | Vref | delay | trim even | trim odd | gate_open | rx_latency, DQ 7 latency | front end, even, odd sampler offset (mV) | training (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40 | 40 | 71 | 37 | 93 | 93 | 3 | 7, 8 | +15.0, -15.4, -15.4 | 165.3 |
| ss_hot | 49 | 50 | 71 | 42 | 90 | 90 | 3 | 5, 6 | +15.0, -14.6, -14.6 | 165.3 |
| ss_cold | 46 | 46 | 72 | 32 | 97 | 97 | 3 | 6, 7 | +15.0, -14.6, -14.6 | 165.3 |
| ff_cold | 33 | 32 | 71 | 69 | 95 | 95 | 3 | 8, 9 | +15.0, -14.6, -14.6 | 165.3 |

The lane's own figures at every corner (schematic, same run), with the model's eye for the same
bits and codes. Each
sampler's position is its sampling instant (clock crossing plus the characterised samp_tsample)
against the eye centre at the preamplifier output; negative is early.

| Corner | Eye height (mV) | Eye width (UI) | Even, odd sampler from the eye centre (ps) | clk high, low (ps) | clkb high, low (ps) | Capture slack (ps) | Energy (pJ/bit) | Model eye height, width (mV, UI) | Model error height, width (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 393.5 | 0.889 | -2.2, -3.5 | 124.9, 124.7 | 124.8, 124.7 | 91.5 | 0.594 | 430.3, 0.893 | 9.3, 0.4 |
| ss_hot | 354.8 | 0.880 | -2.1, -3.8 | 125.4, 124.3 | 124.5, 125.2 | 79.9 | 0.540 | 372.2, 0.882 | 4.9, 0.1 |
| ss_cold | 420.8 | 0.889 | -2.8, -4.1 | 125.5, 124.5 | 125.3, 124.7 | 85.9 | 0.533 | 477.1, 0.897 | 13.4, 0.9 |
| ff_cold | 361.7 | 0.888 | -0.4, -1.5 | 125.0, 124.9 | 124.9, 125.0 | 98.8 | 0.657 | 417.1, 0.889 | 15.3, 0.1 |
| ss_hot, wire loads doubled | 354.7 | 0.872 | -1.3, -3.3 | 125.5, 124.2 | 124.2, 125.5 | 69.4 | 0.547 | 372.1, 0.875 | 4.9, 0.4 |
| ss_cold, wire loads doubled | 421.4 | 0.880 | -1.1, -3.3 | 124.9, 125.1 | 125.8, 124.2 | 76.4 | 0.542 | 477.2, 0.891 | 13.2, 1.2 |

The samplers sit early at every corner, within 4.1 ps of the eye centre. The odd one trails the
even one by 1.1 to 2.0 ps, the phase error of clk_split and the delay line at the trained code, and
the common part is the model's ("Design notes", section Lane). With each DQ in its lowest complete
eye, DQ 7 trains to codes 32 to 69 (21 and 65 with doubled wire loads).

The model bench at every corner (model with parameters from the schematic, same run; eight DQ,
trained with the worst-sign pair offsets of 15 mV; the
margins after drift are over a PRBS stretch after an idle exit with 10 C colder and the supply 5 mV
up, then 10 C hotter and 5 mV down). The drift runs and the drifted idle exits run only at the slow
corners, where the drift rows are held:

| Corner | margin_ui | PRBS errors / bits (8 DQ) | idle_exit_errors | idle_exit_errors_drift | Margin after drift, colder and hotter (UI) | Eye height at the pad (mV) | Capture slack (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.575 | 0 / 4512 | 0 | not run | not run | 82.4 | 93.0 |
| ss_hot | 0.552 | 0 / 4528 | 0 | 0 | 0.370, 0.401 | 72.8 | 81.9 |
| ss_cold | 0.575 | 0 / 4512 | 0 | 0 | 0.285, 0.339 | 76.7 | 86.7 |
| ff_cold | 0.601 | 0 / 4528 | 0 | not run | not run | 74.1 | 100.7 |

At tt the energy per bit is 0.594 pJ (lane bench, schematic, same run). The DQ takes 0.515 pJ, of which 0.011 pJ is the serialiser
and driver (vdd_tx) and 0.504 pJ the termination, preamplifier, Vref selector, samplers, delay line
and clock split (vdd_rx). One eighth of the strobe path and the Vref ladder adds 0.079 pJ.

The sampling margin is held at the slow corners, and the model bench prints it at every corner.
A drift of the sampling point by t shortens the smaller side by t, so the margin falls by 2t. The
strobe path drifts against the data path by an amount that grows with the delay code, because the
switched loads of the line slow down with it. The characterisation reruns the strobe path with
whole lines at codes 0, 128 and 192 and the data path from its transmit pad, at +20 C and at
-10 mV, and the model interpolates over code. The largest drift, that of the DQ with the highest
code, then leaves 0.20 UI until (model with parameters from the schematic, model bench of the
same run, whose tables hold codes 0, 128 and 192; every code below lies under 192). With every DQ in
its lowest complete eye the codes are lower than with one latency for all, so the drift is smaller.
The sign-off runs the drift decks at the slow corners only, where the drift rows are held; the tt
and ff_cold lines are from the sign-off run of 2309f54, whose cells and logic are those of this run:

| Corner | margin_ui | Shift allowed (ps) | Highest code | Drift (ps/C) | Drift (ps/mV) | Temperature change alone (C) | Supply change alone (mV) | 10 C and 5 mV together (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.575 | 23.4 | 91 (DQ 0) | 0.58 | 1.18 | 41 | 19.9 | 11.7 |
| ss_hot | 0.552 | 22.0 | 54 (DQ 5) | 0.43 | 1.63 | 51 | 13.5 | 12.5 |
| ss_cold | 0.575 | 23.5 | 62 (DQ 2) | 1.02 | 1.73 | 23 | 13.5 | 18.8 |
| ff_cold | 0.601 | 25.1 | 143 (DQ 0) | 0.60 | 0.80 | 42 | 31.5 | 10.0 |

The slice must be retrained before 10 C and 5 mV together, or 23 C at a steady supply, or 13 mV at
a steady temperature, counted from the conditions of the last training; ss_cold sets the first two
and ss_hot and ss_cold the third. Rows margin_after_drift (ss_cold) and margin_after_drift_hot (ss_hot) hold the
sampling margin over a PRBS stretch after an idle exit with 10 C and 5 mV moved each way at 0.20 UI
(0.285 at ss_cold, 0.370 at ss_hot), and row idle_exit_drift checks the first word after an idle
exit with 20 C and 10 mV of drift. One transistor lane trained at -40 C and run at -20 C at
ss_cold moved its samplers by 19.4 ps against the model's 21.2 ps, with no bit error (datasheet,
Figures at every corner). Cutting the strobe path's unmatched delay would lengthen the interval.

Training (ZQ, offsets, gate and read) takes 165.3 us of simulated time at every corner (model and
lane benches of the same run). The serial offset search and the eight-clock passes after each
training burst add about a fifth to the 134 to 136 us of the earlier logic with one decision path per DQ. The model runs
2.9e5 bits per CPU second over eight DQ (`make model-speed`, model with the tt parameter file).

## Running it

The project needs these tools on the path:

- ngspice with OSDI (we run ngspice 45, built with KLU)
- Icarus Verilog (`iverilog`, `vvp`)
- Verilator 5
- Python 3.11 with the packages in `requirements.txt`
- `make`
- OpenROAD-flow-scripts in `$FLOW_HOME` (OpenROAD, Yosys with `read_slang`, OpenRCX, KLayout), and
  `$PYTHON_EXE`, a Python with the klayout module, for the picture of the routed logic
- `signoff`, the project's sign-off command

The ASAP7 kit is read from `$PDK_ROOT/asap7` (`/opt/pdk/asap7` when PDK_ROOT is unset), including
the BSIM-CMG model `models/osdi/bsimcmg.osdi` and the cell netlist that the bench drivers are taken
from.

| Target | What it does |
|---|---|
| `make setup` | installs the Python packages in `requirements.txt` |
| `make test` | unit tests of the measurement and bench code (`pytest tests`) |
| `make lane` | bench `lane` at tt (`signoff sim signoff/lyspodslice.toml lane --corner tt`) |
| `make preamp` | bench `preamp_ac` at ss_hot |
| `make reset` | bench `reset` (logic in Icarus, unknown outputs after reset) |
| `make signoff` | the whole sign-off (`signoff run signoff/lyspodslice.toml`) |
| `make params` | rewrites `model/params/<corner>.txt` from bench `characterise` at the four corners |
| `make model-speed` | speed benchmark of the model with the logic |
| `make budget` | the budget script (`python3 -m budget`): pi-peaking transfer function, Cg/Cd sweep at every corner and the energy per bit by block, with `doc/plots/pipeak_budget.png` |
| `make plots` | `doc/plots/channel_loss.png`, `doc/plots/eyes_corners.png` and `doc/plots/eyes_wire2x.png` (from the lane runs of the last `make signoff`), `doc/plots/training_tt.png` and `doc/plots/margin_ss_hot.png` |
| `make flow` | the stock OpenROAD flow on `lyspod_top` with its figures (`flow/run.py --work build/flow`), as the sign-off's bench flow runs it |
| `make layout-plot` | `doc/plots/logic_layout.png` from the routed GDS of the last `make flow` |
| `make lint` | Verilator lint of the logic with `lyspod_top` as top |
| `make rtl-test` | Icarus unit benches of the logic against the behavioural stand-in `tb/lyspod_standin.sv` |
| `make clean` | removes `build/` |

Every target except `lint`, `rtl-test` and `clean` runs `make setup` first. `make rtl-test` runs
`tb_lyspod_vref_select` (every Vref code to its one fine and one coarse select), `tb_lyspod_deser`,
`tb_lyspod_zq` and `tb_lyspod_logic` with the cases nominal, defaults, stuck, clipped, rzq_open,
late_strobe, idle_write and the six idle entry cases of the logic bench (below).

`signoff run signoff/lyspodslice.toml` runs every sign-off bench at every corner and judges each figure
against the rows in `signoff/lyspodslice.limits.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Rows not met yet and parts not built yet are listed in
`signoff/pending`, which CI prints. One bench at one corner runs with
`signoff sim signoff/lyspodslice.toml BENCH --corner CORNER`, and `--at wirescale=2` (or vdd, temp,
rscale, cscale, lscale) moves a condition.

`.ci/run` checks that the tools are on the path, installs the Python packages it uses, runs
`make test` and the whole sign-off, and prints `signoff/pending`. Note that CI also passes on a
`SIGNOFF OPEN` verdict, so a passing CI run is not a sign-off.

## Blocks

Each block is one subcircuit in `spice/`. The leaf cells are listed in `signoff/lyspodslice.toml`,
and the levels above them (ser_mux8, drv_pod, odt_pu, rx_front, spine, dly_line) are included by
the benches. Every device is nmos_lvt or pmos_lvt with l = 20 nm. Resistors, capacitors and coils
are ideal elements scaled by the corner's rscale, cscale and lscale (+-15 %), and every local net
carries 0.15 fF x wirescale of wire. `vref_ladder.sp` and `vref_mux.sp` are written by
`spice/gen_vref.py` and are edited there.

| Block | Level | Ports | Function |
|---|---|---|---|
| ser_latch | leaf | d ck ckb q vdd vss | latch with a pass-gate input and a clocked keeper, transparent while ck is high |
| ser_mux2 | leaf | a b ck ckb q vdd vss | transmission-gate mux, passes a while ck is high and b while it is low, 2-fin and 4-fin output buffer |
| ser_clkbuf | leaf | ck ckp ckn vdd vss | complementary clock phases, each two stage delays from ck (an always-on pass gate stands in for the first inverter of ckn) |
| ser_mux8 | level | d0 .. d7 ck1 ck2 ck4 q vdd vss | 8:1 tree at 1, 2 and 4 GHz, d0 sent first, 13 ser_latch, 7 ser_mux2, 4 ser_clkbuf. Stages 1 and 2 run on clocks shifted by a quarter period (qc1, qc2) |
| drv_segment | leaf | d oe zq0 .. zq5 pad vdd vss (parameter segs) | 240 Ohm pull-down segment with six binary legs (7054 to 220.4 Ohm), a data switch above each static code switch and a NAND pre-driver. The pad is pulled low when d = 0 and oe = 1. segs equal segments in parallel are one instance whose every element carries m = segs |
| drv_pod | level | as drv_segment | five drv_segment in parallel (segs = 5), 48 Ohm |
| odt_segment | leaf | en_n zq_n0 .. zq_n5 pad vdd vss (parameter segs) | 240 Ohm PMOS pull-up segment with six binary legs (7070 to 220.9 Ohm), enable and code active low, segs as in drv_segment |
| odt_pu | level | as odt_segment | four odt_segment in parallel (segs = 4), 60 Ohm |
| rx_bias | leaf | iref en ibias vdd vss | 12-fin reference diode (50 uA), passes the tail gate line while en is high and holds ibias at vss in idle |
| rx_preamp | leaf | pad vref cal en ibias outp outn vdd vss | NMOS pair of 1750 fins a side on 300-fin tails (1:25 mirror, 1.25 mA a side), Rdeg = 25 Ohm with Cdeg = 1.061 pF (zero at 6.0 GHz). Pad switch of 270 PMOS and 10 NMOS fins, 8-fin ties that put vref on the pad-side gate while cal is high. The pad side drives outn |
| rx_pipeak | leaf | drain out vdd | one side of the pi-peaking load (see Preamplifier load). The vdd port is the load supply |
| rx_front | level | pad vref cal en iref outp outn vdd vss | rx_bias, rx_preamp, two rx_pipeak, a shared Rcm = 21.6 Ohm to the load supply and two 1196-fin dummy gates on the outputs |
| rx_sampler | leaf | inp inn clk trim0 .. trim6 q qb vdd vss | StrongARM with a NAND SR latch. A 7 b trim (code 64 is zero, a higher code raises the threshold) from two R-2R ladders (200 kOhm legs, 101.5 kOhm series) drives a 3-fin trim pair whose gates also take 0.71 of the input common mode |
| vref_ladder | leaf | en tap0 .. tap127 vdd vss | string of 127 x 13.2 Ohm from tap0 = 0.40 VDD to tap127 = VDD, 1107.6 Ohm bottom leg, 512-fin enable switch |
| vref_mux | leaf | tap0 .. tap127 fine0 .. fine15 coarse0 .. coarse7 vref vdd vss | two levels of transmission gates with one-hot selects: tap 16g + f reaches group g through an 8-fin gate on fine f, and group g reaches vref through a 16-fin gate on coarse g. 2-fin inverters make the complements, Cdec = 2 pF on vref |
| dqs_rx | leaf | dqsp dqsn en ck vdd vss | CML stage (8-fin pair, 2.2 kOhm loads), two mirror-image five-transistor CML-to-CMOS converters whose inverted outputs a one-fin cross-coupled pair merges, then an output inverter with a dummy on the other side. ck is held high while en is low |
| dqs_gate | leaf | ck gate ckg vdd vss | NAND and inverter, ckg = ck and gate |
| spine_rep | leaf | a y vdd vss | inverter of 16 NMOS and 18 PMOS fins |
| spine | level | a t0 .. t7 vdd vss | 440 um of M7 RC (12.5 Ohm/um, 0.15 fF/um, wire R scaled by wirescale). Each 55 um segment is a pair of spine_rep, each driving half of it, and a tap ends every segment |
| dly_cell | leaf | a y fine coarse vdd vss | 2-fin inverter with a fine load (0.39 fF, 3-fin switch) and a coarse load (1.25 fF, 8-fin switch), NMOS switches at the bottom plates, for outputs that idle low |
| dly_cellp | leaf | a y fine_n coarse_n vdd vss | as dly_cell with PMOS switches to vdd and active-low selects, for outputs that idle high |
| dly_line | level | a y fine0 fine_n1 .. fine_n51 coarse0 coarse_n1 .. coarse_n51 vdd vss | 55 inverting stages. An input dly_cellp, 52 switched cells alternating dly_cell and dly_cellp, and two output stages, with no switched load on the end stages. The 8 b code is decoded into the selects by `lyspod/dlycode.py` |
| clk_split | leaf | a clk clkb vdd vss | complementary sampler clocks. Output stages are skewed (8P/6N on clk, 5P/7N on clkb) to centre the duty; the complement's 2-fin pass gate matches the true phase's predriver so that clkb rises half a period after clk |
| zq_cmp | leaf | inp inn swap clk q vdd vss (parameter dvt) | StrongARM with input-swap transmission gates, 50 fF to each rail on both inputs and a NAND SR latch. The output takes the complement while swap is high, so q = 1 when inp is above inn for either swap |
| zq_replica | level | zqpu0 .. zqpu5 zqpd0 .. zqpd5 en phase rzq pd_node sense vref_zq vdd vss | one odt_segment on rzq (phase 0), an odt_segment copy at zqpu above a drv_segment at zqpd on pd_node (phase 1), a sense select and a 2 x 100 kOhm divider with 2 x 100 fF for vref_zq = VDD/2 |

The codes leave the logic in binary and true polarity, except the Vref code, which lyspod_top
decodes into the one-hot selects of vref_mux (vref_fine, vref_coarse). The benches apply the
dly_line select decode and the complement of the termination code (zq_n, en_n) when they tie the
ports, and the plain decks that step a Vref code take the one-hot selects from `benches/vref_decode.sp`.

Instances of vref_ladder and vref_mux must connect their supplies to nets that are not named like a
`.param` (the lane uses vdd_rx and vdd_ref). Beyond about the hundredth node of an instance line,
ngspice puts the value of the corner's `vdd` parameter in place of a node of that name, which leaves
the block unpowered.

## Preamplifier load

Each side of the preamplifier drives a pi network (`rx_pipeak`). A shunt branch Rd1 + Ld1 sits at
the drain, Ls1 runs from the drain to the output, and a second shunt branch Ld2 + Rd2 sits at the
output. Rd1 = Rd2 = 195 Ohm and the design value of Cd is 35.1 fF, so Rd^2 Cd = 1.333 nH and the
coils are 0.80, 0.86 and 1.50 times that. No coil is above 2 nH.

Every coil has a series resistor of 2 pi x 4 GHz x L / 10 (Q = 10 at 4 GHz) and its own capacitance
of 10 fF per nH, half of it to AC ground at each end. The self-resonance below is computed from L and
all of its own capacitance across the coil, f = 1 / (2 pi sqrt(L C)). At ss both L and C are 1.15
times larger, which lowers it by the same factor. Against the 4 GHz Nyquist frequency and the 6 GHz
bandwidth row, the lowest resonance (Ld2) sits more than three times higher at every corner.

| Coil | Branch | L (nH) | Q resistor (Ohm) | Own capacitance (fF, per end) | Self-resonance tt (GHz) | Self-resonance ss (GHz) | Area estimate (um^2) |
|---|---|---|---|---|---|---|---|
| Ld1 | drain shunt | 1.067 | 2.681 | 10.67 (5.33) | 47.2 | 41.0 | 2,700 |
| Ls1 | series | 1.147 | 2.882 | 11.47 (5.73) | 43.9 | 38.2 | 2,900 |
| Ld2 | output shunt | 2.000 | 5.027 | 20.0 (10.0) | 25.2 | 21.9 | 5,000 |

The area is a plain estimate with no layout behind it. We assume a stacked spiral on the top metals
at 2,500 um^2 per nH, which makes a 2 nH coil about 70 um on a side. One rx_pipeak holds 4.21 nH, a
DQ holds two (8.43 nH, about 21,000 um^2 or 0.021 mm^2) and the eight DQ of a slice hold 67.4 nH
(about 0.17 mm^2). The strobe receiver has no coils. Whether a spiral of that density reaches Q = 10
at 4 GHz with 10 fF per nH must be checked with a field solver once the coils are drawn.

## Logic

The logic (`rtl/`, top `lyspod_logic`) runs on the 500 MHz word clock with 16 b words. It sends
PRBS7 in bursts on all eight DQ, receives them through a deserialiser and a 3-word FIFO per DQ, and
compares each received word with the word sent at that DQ's own bit latency. The same bursts drive the
offset calibration, the gate training and the read training. Each step can be requested on its own,
and a request of the whole sequence runs ZQ, offset, gate and read in that order. A step that fails
keeps the codes it had, except where noted below. `lyspod_top` holds the logic and the 16:8 stage
(`ser16to8`) that hands 8 b half-words to the serialisers on the 1 GHz clock, and it decodes each DQ's
Vref code into the one-hot selects of its vref_mux (`lyspod_vref_select`). It is the block that the
flow lays out. `doc/logic.md` has the receive path, its timing exceptions and the training in
detail.

- ZQ. The pull-up code is found by a 6 b successive approximation on zq_replica and zq_cmp against
  RZQ (zq_phase 0), then the pull-down against the calibrated pull-up copy (zq_phase 1). Each code is
  searched twice, with zq_swap 0 and 1, and the two results are averaged and rounded half up, which
  cancels the comparator's offset to first order. zq_clk is the word clock divided by two (250 MHz)
  and runs only while zq_active is high. Every decision waits zq_settle + 4 word clocks. A search
  ending at 0 or 63, or a run past zq_timeout, sets zq_fail and keeps both codes.
- Offset. With cal set (preamplifier inputs tied to Vref) and bursts running, the 16 samplers are
  searched one after another, each for the highest trim code that still reads more than half ones
  over cal_bursts bursts. That code and the next are measured again and the one nearer half ones is
  kept. A result of 0 or 127 sets the sampler's trim_rail bit and keeps its previous trim. Each
  sampler's result is written when its own search ends.
- Gate. Every trial is two bursts of three words, and a DQ passes when it finds the same bit latency
  in both, from the place of the burst's third word in the PRBS7 period. With the gate at UI 0, delay
  codes 0, 4, 8 .. 252 are tried, and each DQ takes the middle of its lowest complete run of passing
  codes (at least three), which is written to its delay code. The lowest window has the shortest
  strobe delay, which drifts least. A run must start at code 8 or above and end inside the line, and a
  latency step by an odd number also ends it, because that is the next eye (with the gate at UI 0 a
  preamble edge that crosses the opening moves the latency by two inside one eye). The gate is then
  stepped down from 63. It is placed at the first step where at least half of the DQ that took part
  are flat (the same latency at this step and the two above), which puts the opening two to three UI
  into the static preamble. With latency_auto set, rx_latency becomes one less than the lowest
  latency of the flat DQ there, and each DQ's offset in LATENCY_OFFSET becomes its own latency there
  less rx_latency (1 to 3), so that read training can move any DQ one UI either way. No usable delay
  on any DQ, or no flat step down to UI 0, sets gate_fail.
- Read. Every DQ is read at its own bit latency, rx_latency plus its offset. At each Vref code of
  the coarse grid (grid_first + i x grid_step, i < grid_count), after vref_dwell, the delay runs from
  0 to 255 with one burst a code. A code passes when its burst is clean. Only a run with both edges
  inside 0..255 counts, and the widest over the grid is kept. A DQ with a run that starts at code 0
  or is still open at 255, on any row, has its window cut by the line. It moves its offset by one,
  down for a cut at code 0 and up for one at 255, so that its window lies one UI further in, and the
  delay scans run once more for the DQ that moved. A DQ that is still cut, or whose offset cannot
  move, keeps no window, so it never falls back to a narrower row. The delay is placed at the
  window's centre (rounded down), and Vref is then scanned from 0 to 127 at that delay and placed at
  the centre of the longest passing run (rounded up). No complete window, or a Vref run that reaches
  0 or 127, sets read_fail. The centred codes are still written where they exist, so a DQ with a
  clipped Vref range keeps working while the flag stands.
- Time-out. An offset, gate or read step that runs past train_timeout x 1024 word clocks is stopped,
  and the sequence ends there (timed_out). The step keeps what it has written: each finished
  sampler's trim, and the delay codes of a gate or read training past its delay search.
- PRBS check. With prbs_on set, bursts of burst_length words run one after another. DQ k starts its
  sequence from seed 0x7f - 23k. Generators advance only on data words and checkers only on
  received words, so the sequence runs on across bursts and idle. Errors and compared bits are
  counted with saturation. A received word of sixteen equal bits, which PRBS7 never holds, or a
  missing word, sets rx_lost, which catches a receiver stuck at 0 or 1.
- Idle. A running calibration or training, a single step or the whole sequence, runs to its end
  with its bursts before idle is entered. Then entry stops new bursts, lets the last burst finish and
  clears odt_en and rx_en two word clocks after it is checked. A request written while idle is
  requested or in effect waits, busy stays set, and the request runs after the exit. Every code stays in its register.
  Exit sets both enables, waits t_wake and lets the bursts run again with the trained codes. The bit
  errors of the first word of the first PRBS burst after exit, summed over the DQ, go to
  EXIT_ERRORS. The same t_wake wait follows reset. Assertions in simulation check that every trained
  code leaves idle as it entered.

The logic is sized for the cells it needs. Only control state is reset (sequencer states, pointers,
valid flags and the registers of the table below), synchronously on the free-running word and 1 GHz
clocks; rst_n must be held low for at least two word clocks. The deserialisers and the FIFOs' write
sides, whose sampler clocks stop between bursts, are cleared asynchronously by the re-arm. Storage
written before it is read has no reset. The offset search serves the 16 samplers with one set of
counters, and gate and read training share one decision path: each DQ's record circulates through a
ring of eight places (`lyspod_ring`), one place a word clock, and after each burst the path is
applied once to every DQ in eight word clocks. The whole training takes 165.3 us of simulated time
on the model at every corner (model bench of the sign-off run named under Results). A DQ that
moves its latency in read training adds one more pass of the delay scans, 255.6 us in all (logic
bench, cases read_first and read_last).

Storage by module, from the RTL elaborated with read_slang and proc (flip-flop bits, of them on an
asynchronous clear, and memory bits that synthesis maps to flip-flops). Synthesis of `lyspod_top`
gives 2372 flip-flops and 14345 cells in all (flow bench of the sign-off run named under Results, Logic layout).

| Module | Flip-flop bits | Asynchronous | Memory bits | What it keeps, and why |
|---|---|---|---|---|
| lyspod_regs | 398 | 0 | 0 | trained codes, settings, control and status of the register table, which the port reads back and idle keeps |
| lyspod_deser (8) | 272 | 40 | 0 | each DQ's half-words from the two samplers, its word order and its start sequence; the re-arm clear acts while the sampler clocks stop |
| lyspod_stats | 182 | 0 | 0 | error and bit counters, the lost-receiver flag and the first-word check after idle, which the port reads |
| lyspod_checker (8) | 160 | 0 | 0 | each DQ's received word against its own PRBS7 copy |
| lyspod_fifo (8) | 120 | 96 | 384 | three 16 b words a DQ across the sampler-to-word-clock crossing, and the Johnson pointers that the re-arm clears |
| lyspod_burst | 68 | 0 | 0 | the state of one read burst (announcement word, data words, strobe gate, receive tail and re-arm) and its latency, from which each DQ's framing plan is formed |
| lyspod_offset | 80 | 0 | 0 | one set of search counters that serves the 16 samplers in turn |
| prbs7 | 72 | 0 | 0 | the PRBS7 state and an active flag of the transmit source and of each of the eight checkers (8 bits each) |
| lyspod_zq | 62 | 0 | 0 | the ZQ search state, pull-up first and then pull-down, against the replica |
| lyspod_sync | 50 | 0 | 0 | two-flop synchronisers into the word clock |
| lyspod_read_train | 50 | 0 | 0 | the one decision path of read training over Vref and strobe delay, applied to each DQ's record in turn |
| lyspod_sequence | 41 | 0 | 0 | the calibration order and the training time-out |
| lyspod_gate_train | 40 | 0 | 0 | the one decision path of gate training, applied to each DQ's record in turn |
| lyspod_idle | 22 | 0 | 0 | the idle state and the wake-up timer |
| lyspod_ring | 3 | 0 | 320 | eight 40 b DQ training records in a ring, one place a word clock, so one decision path serves every DQ |
| lyspod_logic, in all | 1620 | 136 | 704 | |
| ser16to8 | 75 | 0 | 0 | the 16:8 transmit stage, half-words on the 1 GHz clock |

Row idle_exit_drift checks the first word after idle exit on the model with the temperature moved by
20 C and the supply by 10 mV across idle and no retraining. The slice must be retrained when it may
have drifted further than that. The timing exceptions that the flow must carry are listed in
"lyspod_logic", section Receive path.

The register port is 8 b address and 16 b data on the word clock, and a read is combinational. While
a sequencer writes a kind of code (ZQ codes, gate, latency, Vref, delay or trims), a port write to
that kind in the same cycle is dropped. Every write to CONTROL also writes bits 8 to 10, so a request
must carry their present values. Reset is synchronous: hold rst_n low for at least two word clocks.

| Address | Field | Reset | Meaning |
|---|---|---|---|
| 0x00 CONTROL | [0] request_zq | 0 | write 1 to run ZQ calibration (pulse, reads 0) |
| | [1] request_offset | 0 | write 1 to run offset calibration (pulse) |
| | [2] request_gate | 0 | write 1 to run gate training (pulse) |
| | [3] request_read | 0 | write 1 to run read training (pulse) |
| | [4] request_all | 0 | write 1 to run ZQ, offset, gate and read in order (pulse) |
| | [5] clear | 0 | write 1 to clear the failure flags, trim_rail, error and bit counters, rx_lost and EXIT_ERRORS (pulse) |
| | [8] prbs_on | 0 | run PRBS bursts while no calibration is busy |
| | [9] idle_request | 0 | enter idle while set, once a running calibration has ended, and leave it when cleared; requests written meanwhile run after the exit |
| | [10] latency_auto | 1 | gate training also writes rx_latency and LATENCY_OFFSET |
| 0x01 STATUS | [0] busy | 0 | a calibration is running or requested (the whole register is read only) |
| | [1] zq_fail | 0 | last ZQ calibration failed |
| | [2] train_fail | 0 | gate_fail, read_fail or timed_out |
| | [3] rx_lost | 0 | a DQ showed a run no PRBS7 holds, or a missing word |
| | [4] trim_rail | 0 | any bit of TRIM_RAIL |
| | [5] asleep | 0 | in idle, enables off |
| | [6] awake | 0 | enables on and t_wake passed, bursts may run |
| | [8] gate_fail | 0 | last gate training failed |
| | [9] read_fail | 0 | last read training failed |
| | [10] timed_out | 0 | a training step ran past train_timeout |
| 0x02 ZQ | [5:0] zqpd | 40 | driver pull-down code |
| | [13:8] zqpu | 40 | termination pull-up code (true polarity) |
| 0x03 GATE | [5:0] gate_open | 6 | gate opening in UI into the announcement word |
| 0x04 LATENCY | [5:0] rx_latency | 3 | bit latency base, to which each DQ's offset adds |
| 0x05 BURST | [6:0] burst_length | 8 | data words a burst (0 is taken as 1, gate training uses 3) |
| 0x06 WAKE | [15:0] t_wake | 128 | word clocks from the enables to the first burst (256 ns) |
| 0x07 ZQ_TIMEOUT | [15:0] zq_timeout | 2048 | word clocks for the whole ZQ calibration |
| 0x08 TRAIN_TIMEOUT | [15:0] train_timeout | 256 | limit per training step in units of 1024 word clocks |
| 0x09 DWELL | [15:0] vref_dwell | 100 | word clocks after every Vref change in read training (200 ns) |
| 0x0a ZQ_SETTLE | [7:0] zq_settle | 16 | word clocks after a ZQ code change, before the fixed 4 |
| 0x0b CAL_BURSTS | [7:0] cal_bursts | 4 | bursts per offset measurement (0 is taken as 1) |
| 0x0c VREF_GRID | [6:0] grid_first | 30 | first Vref code of the coarse grid |
| | [11:8] grid_count | 6 | Vref codes in the coarse grid |
| | [15:12] grid_step | 0 | grid step, 0 stands for 16 |
| 0x0d TRIM_RAIL | [15:0] | 0 | bit 2k is the even sampler of DQ k and bit 2k+1 the odd one, set when its trim search reached 0 or 127 (read only) |
| 0x0e EXIT_ERRORS | [7:0] | 0 | bit errors in the first word after the last idle exit, summed over DQ (read only) |
| 0x0f BITS_LOW | [15:0] | 0 | bits compared on each DQ, low half, saturating (read only) |
| 0x10 BITS_HIGH | [15:0] | 0 | bits compared on each DQ, high half (read only) |
| 0x11 LATENCY_OFFSET | [2k+1:2k] | 1 | offset of DQ k, whose bit latency (decisions dropped before burst bit 0) is rx_latency plus the offset; gate and read training write it |
| 0x18 + k | [15:0] errors | 0 | bit errors of DQ k, saturating (read only) |
| 0x20 + 4k | [6:0] vref | 78 | Vref code of DQ k (78 is 0.77 VDD) |
| 0x21 + 4k | [7:0] delay | 128 | strobe delay code of DQ k |
| 0x22 + 4k | [6:0] trim_even | 64 | trim of the sampler on rx_clk rising (64 is zero) |
| 0x23 + 4k | [6:0] trim_odd | 64 | trim of the sampler on rx_clkb rising |
| 0x40 + 2k | [7:0], [15:8] | 0 | first and last passing delay code of DQ k from read training, 0 from the start of a gate training (read only) |
| 0x41 + 2k | [6:0], [14:8] | 0 | lowest and highest passing Vref code of DQ k from read training, 0 from the start of a gate training (read only) |

Writes to STATUS and to the fields marked read only are ignored, and unused bits read 0. The grid at reset is Vref codes
30, 46, 62, 78, 94 and 110, and VREF_GRID reads 0x061e. LATENCY_OFFSET reads 0x5555 at reset, so every DQ starts
at bit latency 4.

## Logic layout

The logic is the slice's only drawn block. `flow/run.py` takes `lyspod_top` (the logic with its
16:8 stage) through the kit's stock OpenROAD flow (ORFS) from `rtl/` to a routed layout on the ASAP7
LVT cells, and times it on OpenRCX parasitics at the slow and the fast Liberty corner with a 5 % cell
derate. The sign-off runs it as bench `flow`. `flow/README.md` has the configuration, the clocks,
the crossings and the port budgets.

| Figure | Value | Source |
|---|---|---|
| cells after synthesis | 14345 (row flow_cells, at most 8000: not met, out of reach, `signoff/pending`) | the flow's Yosys on the slow LVT Liberty |
| flip-flops after synthesis | 2372 (row flow_flip_flops, at most 2400) | the same report |
| worst setup slack, slow and fast corner, 5 % cell derate | +16.8 ps slow, +68.5 ps fast | OpenSTA in the flow on OpenRCX parasitics |
| worst hold slack, slow and fast corner, 5 % cell derate | +30.1 ps slow, +13.8 ps fast | the same |
| detailed-route violations | 0 | the router's DRC report and log |
| CPU time | 97.2 CPU-minutes on up to 4 threads beside the other benches, 80.5 of them in detailed routing | the flow's processes, user plus system |

The deserialiser's 125 ps paths between a DQ's two sampler clocks kept +28.6 to +33.6 ps of setup
slack at the slow corner in the routed result of 849b297 (OpenSTA `report_checks` with the 5 % derate
and its SPEF), and in the run named under Results every setup path keeps at least +16.8 ps. Their
margin is set by the capture flop on rx_clkb, 13 ps of setup at the rx_clk flop and the 10 ps of
clock uncertainty; with no gate between the two flops, nothing else is in the path. The tightest
paths of the slow corner are the sampler clocks' full-cycle paths into the FIFO's slot flops (from
+16.8 ps, DQ 6), which start at a flop and pass two or three gates.

![Routed lyspod_top](doc/plots/logic_layout.png)

The picture shows the routing layers M2 to M7 of the routed layout, drawn by `flow/plot_layout.py`
from the flow bench's work folder of the sign-off run named under Results (`make layout-plot` draws
it from `build/flow`).

The flow's final timing matches no SPEF record of 96 nets of the sampler clock trees (460
warnings STA-1650 in its `6_report.log`), whose names come from the bus ports `rx_clk[k]` and `rx_clkb[k]`,
so those nets are timed without wire parasitics. With the flow's placement estimate of every net's
RC instead of the SPEF (OpenSTA with the 5 % derate on the same routed result) the worst slacks are
+13.4 ps setup at the slow corner and +10.2 ps hold at the fast corner, so both stay met (Open points).

## DRAM timing the slice requires

The strobe gate is serialised like data, one bit a UI, so the gate moves in steps of 1 UI and must
open and close while the strobe is static. The DQ path carries no matched delay. The strobe path
from the pads to the sampler clocks is longer than the data path, so the sampler clock edges that
take burst bit 0 come from strobe edges of the toggling preamble. The DRAM must therefore send the
whole toggling preamble, and each DQ's deserialiser drops its first rx_latency plus offset decisions after the gate
opens, which are the decisions taken by the earlier preamble edges.

| Item | Requirement |
|---|---|
| UI, tCK | 125 ps, tCK = 2 UI = 250 ps |
| DQS against DQ at the DRAM pins | edge-aligned. DQS_t is high in even UI while toggling, so burst bit 0 sits on a rising DQS_t edge |
| Static preamble | 2 tCK (4 UI) with DQS_t low and DQS_c high |
| Toggling preamble | 6 tCK (12 UI) |
| Preamble placement | the last 16 UI of the announcement word (burst_next) |
| Read latency | burst bit 0 leaves in the first UI of the word after the announcement word, 16 UI after it starts |
| Burst | burst_length words of 16 UI (BURST, reset 8) |
| Toggling postamble | 6 tCK (12 UI), which delivers the last word to the deserialiser (it needs two rx_clk edges after the word's last decision) |
| Static postamble | 2 tCK (4 UI) with DQS_t low and DQS_c high, then both legs released |
| Gate opening | gate_open UI into the announcement word, 0 to 63 (GATE, reset 6), trained two to three UI into the static preamble, leaving at least 1 UI of the 4 UI interval on both sides |
| Gate closing | gate_open + 16 burst_length + 28 UI, the middle of the static postamble |
| Gate resolution | 1 UI (125 ps) |
| First bit | no matched delay on DQ. Bit 0 is taken by strobe edges of the toggling preamble, and each DQ drops its own bit latency in decisions, rx_latency plus its offset (LATENCY and LATENCY_OFFSET, 4 at reset, trained by gate training and moved by read training). The trained values are in the codes table under Results |
| Burst spacing | the next announcement no earlier than 4 words after the word in which the gate closes |
| Lost words | a word still missing 8 words after the close word counts as 16 errors |
| t_wake | 128 word clocks (256 ns) from setting odt_en and rx_en to the first burst (WAKE) |

With both legs released the strobe receiver output is set by its own offset, which is why the gate
opens only inside the static preamble.

## Model

The model stands for the analog side of the slice, meaning all eight DQ, the strobe path, the DRAM
strobe source of the bench and RZQ. It runs with the logic in Verilator under `timescale 1ps/1fs`,
and `tb/tb_slice.sv` closes the logic's loops around it. The testbench takes
`+mode=zq|train|model|wave|speed|scan|case`, and `lyspod/slicesim.py` builds it and runs each mode from
Python. The blocks are described in "Real-number model", sections Blocks and Operation. In short:

- every transition of a DQ adds that line's edge response and its neighbours' crosstalk responses on
  a grid of UI/16, scaled by the swing at the present zqpd and zqpu
- the preamplifier is its DC transfer over +-250 mV followed by bilinear sections from its poles
  and zeros
- Vref settles with first-order time constants, and the bias and termination settle after idle exit
- the samplers use the trim table, sampling instant, aperture and clock to q
- the strobe path covers the gate, spine taps, delay line (rising and falling edges apart), the
  short first pulse after a still strobe, and drift with temperature and supply
- ZQ uses the replica tables and a comparator whose offset changes sign with the swap

The sampling margin is taken over PRBS bursts at the trained codes, with 2 ps rms jitter and 1 mV rms
noise at 1e-12, as the worse of the 16 samplers ("Real-number model", section Sampling margin). Bench
knobs (pair and sampler offsets, noise, a stuck DQ, RZQ open, strobe shift, tap skew, drift, Vref time
constant, DRAM preamble and postamble lengths) are plusargs.

The parameters come from `lyspod/characterise.py`, which runs short block decks on transistors at one
corner (decks in `lyspod/chardecks.py`, measurements in `lyspod/charmeasure.py`, runs in
`lyspod/charrun.py`, ZQ items from `lyspod/zqcells.py` and the delay table from the delay bench) and
writes `model_params.txt` with one `key value bench` line per item and a `corner` line. The committed
files `model/params/tt.txt`, `ss_hot.txt`, `ss_cold.txt` and `ff_cold.txt` are made by `make params`
and are used by the logic bench, the offset benches and the speed benchmark. The lane and model
benches each characterise their own corner during sign-off. The lane leaves out the drift runs,
because it applies no drift, and the model reads drift_per_c and drift_per_v only where a drift is
applied.

A parameter file that is missing, empty or garbled stops the run with a message that names the file
and the problem. The model's reader (`model/slice_params.sv`) fails on a missing corner line, a line
that is not `key value bench`, a value that is not a number or is NaN, a key given twice, a missing
key or table entry, and a delay table whose length is not 256. A file written at another corner is
refused in the same way (`written at corner X, asked for Y`), and `benches/model.py` checks the corner
before it builds. `lyspod/paramfile.py` applies the same checks in Python and never writes a file
with a gap.

`make model-speed` runs `benches/model_speed.py`. It builds the testbench, trains at tt on
`model/params/tt.txt`, runs 4096 and 131072 PRBS bits per DQ, and takes the difference of the two
runs, which leaves the build, the start-up and the training out. It prints `bits_per_cpu_s` (bits on
all eight DQ per CPU second) and `sim_us_per_cpu_s`, which were 2.9e5 bits and 12.0 us of simulated
time per CPU second.

The model does not run in Icarus, because its classes use queues, associative arrays and output and
ref arguments that Icarus 13 does not support.

## Benches

`signoff run` judges the benches that have rows. The block benches without rows of their own run under
`signoff sim` while designing and are left out of `signoff run`. The configuration also holds four
faults, each a patch that the sign-off applies to a copy of the project:

- fault_logic (`tests/faults/zq_average_truncated.patch`) makes the ZQ sequencer truncate its
  average, and row logic_failures must fail with it.
- fault_circuit_model (`tests/faults/strobe_gate_pullup_one_fin.patch`) types the pull-up of the
  output inverter of dqs_gate with 1 fin in place of 4. The strobe pulses reach the far spine tap
  short, the characterised clkb edge of the odd sampler moves 25 to 30 ps against the even
  sampler's clk edge, and read training leaves each sampler off its eye centre, so row
  margin_after_drift of the model bench must fail at ss_cold (0.0255 UI in the sign-off run of
  cac8da6; 0.106 at ss_hot in a run outside the sign-off, before the last clock-split change). The
  row is split by corner, with margin_after_drift_hot at ss_hot, so that this fault reruns the
  model bench at one corner.
- fault_circuit (`tests/faults/pi_shunt_coils_swapped.patch`) swaps the two shunt coils of the
  pi-peaking load. The bandwidth still passes, and row preamp_bw_ratio must fail (1.82 at ss_hot and
  1.93 at ss_cold).

- fault_layout (`tests/faults/route_pass_limit.patch`) leaves a debugging limit in the detailed
  router's arguments (`-droute_end_iter 1`), so the router stops after its first optimization
  iteration, and row flow_violations must fail (428 violations in the release run of 9f977af). It reruns the whole flow, which the sign-off cannot carry twice in its
  CPU budget, so it is marked `release = true` and runs only in the release run
  (`signoff run signoff/lyspodslice.toml --release`), not in CI.

| Bench | Rows | What it runs | What it prints |
|---|---|---|---|
| lane | prbs_errors_tt, prbs_errors, prbs_bits, eye_height, eye_width, energy, energy_stretch, eye_width_wire2x, eye_height_wire2x, model_eye_height, model_eye_width, sampling_margin_wire2x, lane_duty, placement, placement_wire2x | Characterises the corner, measures on transistors the offsets of a front end and two samplers with 15 mV of delvtrand on each input pair (ppp), trains the logic on the model with those offsets on DQ 7 (the far spine tap) and takes its codes. Then runs the transistor lane with those codes: RTL PRBS7 words from Icarus into ser_mux8 and drv_pod, interposer3 with two PRBS aggressors, odt_pu, the Vref ladder and selector, rx_front and two samplers with the same delvtrand, kit flip-flops, and the strobe from bench POD sources through interposer1, odt_pu, dqs_rx, dqs_gate, spine, the lane's dly_line and clk_split. The seven other delay lines are their first two cells. One burst of 128 bits is compared at the trained latency. Last, the model trains again with the worst-sign pair offsets on the same parameter file and takes the sampling margin as the model bench does | trained codes and status, serialiser latency, flip-flop setup, gate lead, prbs_bits, prbs_errors, missing decisions, data latency, eye height and width at the preamplifier output, each sampler's sampling instant (clock crossing plus samp_tsample) from the eye centre and placement_ps, the larger of the two, clock high and low times and duty_error_ps, capture slack, energy per supply and per bit (E_dq + E_strobe/8), the model's eye on the same bits and its error, the model's margin_ui with its DQ and sampler, CPU minutes |
| model | idle_exit, sampling_margin, idle_exit_drift, margin_after_drift, margin_after_drift_hot | Characterises the corner, builds the logic with the model in Verilator, trains, runs PRBS on all eight DQ and cycles idle once without drift. At the corners of its drift rows (ss_hot and ss_cold, read from the configuration) the characterisation adds the drift runs, and idle is cycled twice more (20 C colder with the supply 10 mV up, 20 C hotter with the supply 10 mV down), then twice more with 10 C and 5 mV each way, each followed by a PRBS stretch on which the sampling margin is taken | codes of every DQ, status flags, training time, prbs_bits, prbs_errors, margin_ui, eye height at the pad, capture slack, idle_exit_errors, idle_codes_kept, and at the drift corners idle_exit_errors_drift, margin_after_drift_colder_ui, margin_after_drift_hotter_ui, margin_after_drift_ui, build and run CPU |
| logic | logic_failures, logic_cases | 41 self-checking cases on the committed parameter files, every flop starting from a random value of a fixed seed for each case: zq at each corner, zq_open, offset, trim_rail, read_first and read_last (a DQ whose window is cut by an end of the line moves to its next whole window), stuck, gate at each corner, gate with 17 ps of tap skew per DQ at each corner, gate with the strobe moved by 31, 62 and 94 ps, idle, slow_vref at the corner with the slowest Vref, read_twice, timeout, phase at ff_cold and ss_cold with every strobe tap moved by -40, -20, +20 and +40 ps and with the taps' spread about the first doubled (every DQ's window within 3 codes of the widest, none cut, every DQ at least 0.50 UI of margin), and idle entry around training (idle_in_zq, idle_in_offset, idle_in_gate and idle_in_read request idle while the whole sequence is in that step, idle_with_request and request_asleep request the sequence with idle in one write and while asleep) | one pass or FAIL line per case with the failed checks, failures, cases, CPU |
| reset | reset_unknowns, reset_vref_selects | `tb/tb_reset.sv` with `lyspod_top` in Icarus: every output after reset, then each DQ's Vref selects at the reset code and at a code of its own | unknown_outputs, vref_select_errors |
| flow | flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations, flow_cells, flow_flip_flops | `flow/run.py`: the stock OpenROAD flow on `lyspod_top` from `rtl/` to a routed layout with both Liberty corners, and the derated timing on OpenRCX parasitics (see Logic layout) | cells and flip-flops of the flow's synthesis, setup and hold slack of each corner with the 5 % cell derate, route_violations, cpu_minutes, and the picture of the routed layout in the work folder |
| zq | driver_impedance, odt_impedance | Characterises the replica tables and zq_cmp (with a 15 mV pair offset) at the corner, runs the logic's ZQ sequencer on the model's replica and comparator, then measures drv_pod and odt_pu on transistors at those codes | zq_vmid, comparator offset for each swap, zqpu, zqpd, replica resistance at the codes, driver and termination impedance with their range, CPU |
| offset | rx_offset | Characterises the corner without the drift runs, then the 15 mV pair offsets in every sign combination on transistors, the logic's calibration and training on the model of that characterisation with those offsets, the receivers at the trained codes on transistors (see Receiver offset) | offsets, codes, Vref, thresholds at the sampler and at the pad, eye centres and heights, residuals per sampler and combination, residual_mv, CPU per step and deck, cpu_minutes |
| offset_mc | rx_offset_mismatch | As offset, with seeded delvtrand on every receiver device for seeds 1 to 20 at tt | as offset per seed, with residual_mean_mv, residual_std_mv and worst_seed |
| delay | delay_step, delay_range, delay_monotonic, delay_step_wire2x, delay_range_wire2x, delay_window | the lane's strobe path from the DRAM's strobe source through the channel copies, pads, terminations at the code nearest 240 Ohm a segment, dqs_rx, the gate and the spine, then dly_line, clk_split and samplers with their flip-flops, code 0 from idle and the codes that build every stage neighbourhood | step_ps, min_step_ps, range_ps, mean_step_ps, duty_error_ps, clk and clkb high time range, phase_error_ps (clkb rise after a rising strobe edge less clk rise after a falling one, worst over the code) with its range, receiver_high_ps, tap_high_ps, termination_code, first_pulse_loss_ps, code 0 delays from the spine |
| preamp_ac | preamp_bw, preamp_bw_ratio | AC of rx_front loaded by two rx_sampler at trim code 64, the even one deciding (clock high, latch held resolved) and the odd one in reset, against a copy with every coil shorted, from a 60 Ohm source into a 150 fF pad, then the pair alone and the gain in calibration | operating point, latch_split_v, bw_ghz, bw_flat_ghz, bw_ratio, dc_gain, peaking_db, ctle_peaking_db, cal_gain |
| characterise | | `python3 -m lyspod.characterise` at the corner | the characterisation figures and CPU per deck, and `model_params.txt` in the run folder |
| lane_startup | | `benches/lane.py --startup`, which powers the lane up with rough codes and runs it past the gate's opening and the first strobe edges at the samplers | Vref start and error, iref, idle pad level, output levels, sampler clock edges, CPU |
| tb_ser_mux8 | | ser_mux8 on RTL PRBS7 into the driver pre-drivers, kit clock and data drivers | latency, wrong bits, even and odd width error, rise and fall, clock buffer skew, latch setup and hold, energy per bit |
| tb_drv | | DC code search, drv_pod linearity, low level and leakage, and a pull-down edge into the termination | code, segment and driver impedance, impedance at chosen codes, step, linearity, low level, leakage, gate and pad edges, delays, input capacitance |
| tb_odt | | DC code search, odt_pu linearity and leakage | code, segment and termination impedance, step, linearity, leakage |
| tb_channel | | interposer3 with POD sources, terminations and pads | near and far levels, far-end eye in mV and ps, NEXT and FEXT |
| tb_preamp_tran | | rx_front eye at 8 Gb/s from a POD pad with the line lumped at the pad | eye height, width and phase, output and drain levels, Vref wander and shift |
| tb_sampler | | rx_sampler with its flip-flop at three input common modes | decision and capture errors, smallest input, clock to q, static current, trim range, zero and steps |
| tb_vref | | vref_ladder and one vref_mux loaded by rx_front | step size, tap error, currents, wake-up, settling time constants, kickback wander |
| tb_vref_slice | | eight vref_mux on one ladder, waking and stepping together | currents, wake-up, settling time constants |
| tb_strobe | | pads, dqs_rx, dqs_gate, spine and clk_split with kit inverters standing in for the delay lines | latency, first-edge shift, duty error at ck, t7, clk and clkb, skew, spine delay, gate pulses, power |
| tb_delay | | the bare dly_line over all 256 codes in two parallel runs | step_ps, min_step_ps, range_ps, base_ps, mean_step_ps, edge_diff_ps |

A lane burst of 128 bits shows that the lane works on the trained codes, not that its error rate is
low. The sampling margin comes from the model.

### Sign-off cost

The lane, model and offset benches characterise the same corner with the same decks, the delay and
zq benches run decks of that characterisation again, and every bench that trains builds the same
Verilator testbench. `lyspod/simcache.py` keeps each ngspice run and each Verilator build for the
rest of one sign-off run, under a key made of everything the run reads: the deck without its title
and comment lines, each included file by its content (so two benches' copies of the same cells
match, and a changed device does not), the `.spiceinit` and the simulator's binary; for a build,
its sources, its include folders, its command line and the tools. The first bench to reach a deck
runs it; a bench that reaches the same deck later, or while it runs, waits for it and copies its
output files (the run folder then holds `simcache.txt`, naming where it ran). A run that fails is
not kept. The store sits in the sign-off run's own folder (`build/signoff/lyspodslice/simcache`),
which the sign-off empties when it starts, so every sign-off run, and every fault rerun in its own
folder, simulates all that it judges at least once; outside a sign-off run nothing is kept. A
bench's printed CPU time is its own: a copied deck costs it nothing, and the bench that ran the deck
first carries its cost. The delay and zq benches list the lane's cells, so that their decks read the
same netlist as the characterisation's. The model bench runs the drift decks of the
characterisation and the drifted idle exits only at the corners of its drift rows (ss_hot and
ss_cold, read from the configuration).

CPU time by bench in the sign-off run of b8ef0cd (`.ci/run` on a clean clone, 8 cores, user plus
system as each bench prints it; the whole `.ci/run` took 263.0 CPU-minutes and 63.9 minutes),
beside the same benches in the run of 849b297, before the parallel segments, the two-level Vref
selector and the three lean RTL steps:

| Bench | Runs | CPU-minutes | 849b297 |
|---|---|---|---|
| lane | 6 | 105.0 | 141.1 |
| flow | 1 | 97.2 | 120.8 |
| model | 4 | 15.8 (tt 0.5, ss_hot 6.3, ss_cold 7.4, ff_cold 1.6) | 17.6 |
| offset | 4 | 7.5 | 9.2 |
| offset_mc | 1 | 5.9 | 5.9 |
| logic | 1 | 6.1 | 7.5 |
| delay | 7 | 1.7 (1.5 of it at ff_cold with doubled wire loads, where no lane runs) | 2.0 |
| zq | 4 | 1.4 | 2.0 |
| fault_circuit_model (model at ss_cold on the changed cells) | 1 | 13.5 | 14.8 |
| fault_logic (logic) | 1 | 7.0 | 7.3 |
| unit tests, reset, preamp_ac, fault_circuit and the sign-off itself | | about 2 | about 2 |

A deck that two benches share is paid by the one that reaches it first, which at most corners is
the lane. The lane's steps (CPU-minutes, same run):

| Corner | Characterisation | Offsets | Build | Training | Lane decks | Other decks of the lane step | Model eye and margin | Whole bench |
|---|---|---|---|---|---|---|---|---|
| tt | 2.25 | 0.08 | 0 | 0.28 | 12.37 | 0.34 | 0.24 | 15.58 |
| ss_hot | 3.55 | 0.11 | 1.42 | 0.27 | 11.33 | 0.35 | 0.35 | 17.39 |
| ss_cold | 4.88 | 0.24 | 0 | 0.23 | 12.13 | 0.33 | 0.32 | 18.14 |
| ff_cold | 4.85 | 0.09 | 0 | 0.36 | 13.11 | 0.33 | 0.26 | 19.03 |
| ss_hot, wire loads doubled | 3.88 | 0.07 | 0 | 0.26 | 11.29 | 0.35 | 0.36 | 16.22 |
| ss_cold, wire loads doubled | 5.95 | 0.18 | 0 | 0.22 | 11.69 | 0.33 | 0.26 | 18.65 |

The lane decks are the main transient with its Vref start deck; the other decks of the lane step
are the serialiser latency and flip-flop setup decks. At tt the offset bench had run part of the
characterisation first, and the lane at ss_hot built tb_slice, which the other lane, model, offset
and offset_mc runs then copied (the logic bench builds its own, with its cases). The lane deck holds
1133 devices (1523 in 849b297). The CPU time of one run rises by about 40 % when every core of this
machine is busy, as in a sign-off run ("Design notes", section Sign-off cost).

### Receiver offset

Benches `offset` and `offset_mc` (`benches/offset.py`, `lyspod/offsetbench.py`, `lyspod/offsetcells.py`)
check what is left of the receiver's pair offsets after the logic's offset calibration and Vref
training. Both characterise the corner first, on the same cells as the lane bench does
(`lyspod/characterise.py` without the drift runs; within one sign-off run the decks are shared, see
"Sign-off cost"), and then run four steps.

1. The bench appends renamed copies of rx_bias, rx_preamp, rx_front and rx_sampler to its own copy
   of the corner's cell netlist, each with delvtrand on the chosen devices, so that one deck holds
   several receivers. The cells in `spice/` are not changed.
2. A DC sweep of the pad against the characterised Vref (pre_vref) gives each preamplifier's zero
   crossing, and sampler decks at trim zero and at the front end's output common mode give each
   sampler's threshold. Against the characterised DC transfer and trim table these become the
   model's knobs pre_offset_dqK_mv, samp_offset_even_dqK_mv and samp_offset_odd_dqK_mv.
3. The logic trains on the model (mode offset). Every other item of the model comes from the
   bench's own characterisation of the corner. Each receiver trains on
   its own DQ, so one training serves eight receivers. The check is static, so a DQ's place on the
   spine enters only through its codes and its eye, which are both taken from that DQ. The
   receiver in which both offsets push every decision the same way (ppp) takes DQ 7, as the lane
   does.
4. The receivers are simulated on transistors at the trained codes. The pad is a swept DC source
   with odt_pu at the trained zqpu, and each Vref is held at the operating point of the ladder and
   selector at the trained code, which is all a gate input sees. Each sampler's threshold at its
   trained trim is bisected to 0.8 mV at the front end's output common mode (two decisions, the
   second read). The pad threshold is the pad level at which the front end's differential output
   equals that threshold.

The eye centre is taken from the model. After training, a pad shift from -200 to +200 mV in 4 mV
steps is added to the preamplifier input of every DQ, and 1024 PRBS bits per DQ run at each step.
Each sampler's eye closes on its ones at one shift and on its zeros at another, at its trained
instant and threshold. The eye centre is the pad level halfway between the two, counted from the
pad level at which the model's sampler threshold rests. A pad shift is a Vref shift the other way,
so this is the eye that Vref training centres on. `residual_mv` is the larger distance of the two
samplers' transistor pad thresholds from their eye centres, worst over the receivers of the run.
Each receiver also prints its offsets, codes, Vref, pad thresholds, eye centres and eye heights,
and the model's own residual.

| Bench | Offsets | Receivers |
|---|---|---|
| offset | delvtrand of 15 mV on Ninp of the preamplifier pair and of each sampler pair, in every sign combination | 8, labelled by preamplifier, even and odd sampler (p for +15 mV, which lowers the threshold of Ninp, n for -15 mV) |
| offset_mc | delvtrand on every device of rx_bias, rx_preamp, rx_front and both rx_sampler, from numpy `default_rng(seed)` | seeds 1 to 20 at tt |

The mismatch sigma follows Pelgrom scaling by fin count, sigma(n) = 7.071 mV / sqrt(n). A pair
difference with 3 sigma = 15 mV needs 15 / (3 sqrt 2) = 3.536 mV a device, which sets 7.071 mV for
one fin from the sampler's 4-fin pair. The same rule would give the preamplifier's 1750-fin pair
0.17 mV a device, so that pair alone is raised to 3.536 mV, and both input pairs carry the
specification's 15 mV at 3 sigma. The termination and the Vref ladder and selector are left
without mismatch. They set levels rather than a receiver offset, and the selector carries no DC
current.

Results of `signoff sim signoff/lyspodslice.toml offset --corner C` and `offset_mc --corner tt` at
the commit that added the benches (receivers on the schematic, codes and eye centre from the
model), in mV:

| Corner | ppp | ppn | pnp | pnn | npp | npn | nnp | nnn | residual_mv | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.48 | 2.01 | 1.13 | 1.35 | 0.52 | 1.12 | 0.87 | 0.38 | 2.01 | 1.97 |
| ss_hot | 1.81 | 1.01 | 2.36 | 1.29 | 1.45 | 2.28 | 1.36 | 2.42 | 2.42 | 2.06 |
| ss_cold | 0.61 | 2.50 | 2.27 | 1.43 | 1.64 | 2.42 | 2.25 | 0.75 | 2.50 | 2.45 |
| ff_cold | 0.19 | 1.82 | 2.16 | 2.38 | 3.56 | 1.79 | 2.51 | 0.34 | 3.56 | 2.24 |

offset_mc at tt gave 2.87 mV at worst (seed 10), a mean of 1.59 mV and a standard deviation of
0.86 mV over the 20 seeds, in 7.34 CPU minutes. The preamplifier offsets spread with 5.2 mV rms
and the sampler offsets with 8.7 mV rms (at most 30.2 mV). A second run of all five, at once on a
busier machine, gave the same figures in 2.66 to 3.25 CPU minutes a corner and 9.06 for offset_mc,
most of the increase in the Verilator build (67 to 100 CPU seconds). The sign-off run of commit
cf44cce, on the regenerated model parameter files, gave 2.01, 2.45, 2.50 and 3.56 mV at tt, ss_hot,
ss_cold and ff_cold, and 2.87 mV for offset_mc (Results).

The sign-off run of commit 520c977, whose offset search serves the 16 samplers in turn and moves
each trim towards the balance of its sampler's decisions, gave (Results):

| Corner | ppp | ppn | pnp | pnn | npp | npn | nnp | nnn | residual_mv | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.48 | 2.01 | 1.11 | 1.35 | 3.04 | 1.23 | 0.87 | 0.38 | 3.04 | 2.38 |
| ss_hot | 1.82 | 1.04 | 2.23 | 1.29 | 2.15 | 1.25 | 1.39 | 1.72 | 2.23 | 2.38 |
| ss_cold | 0.61 | 2.50 | 3.47 | 1.43 | 1.64 | 2.42 | 2.25 | 0.75 | 3.47 | 3.22 |
| ff_cold | 0.21 | 2.59 | 2.16 | 2.45 | 0.22 | 1.79 | 2.75 | 0.74 | 2.75 | 2.93 |

offset_mc at tt in the same run gave 2.72 mV at worst (seed 16), a mean of 1.56 mV and a standard
deviation of 0.80 mV over the 20 seeds, in 8.80 CPU minutes.

Since the sign-off run of commit cac8da6, both benches characterise their corner in their own run
(without the drift runs) rather than reading the committed parameter files, which costs about 4
CPU minutes more a corner. That run gave (Results):

| Corner | ppp | ppn | pnp | pnn | npp | npn | nnp | nnn | residual_mv | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.48 | 2.34 | 0.52 | 1.29 | 2.97 | 0.37 | 1.20 | 0.91 | 2.97 | 6.24 |
| ss_hot | 1.56 | 2.25 | 1.36 | 1.26 | 1.47 | 1.14 | 2.75 | 1.64 | 2.75 | 6.33 |
| ss_cold | 0.52 | 2.61 | 1.91 | 1.64 | 1.52 | 3.04 | 2.91 | 0.98 | 3.04 | 7.84 |
| ff_cold | 0.59 | 3.23 | 1.13 | 1.11 | 0.82 | 1.56 | 2.96 | 1.45 | 3.23 | 7.38 |

offset_mc at tt in the same run gave 2.48 mV at worst (seed 20), a mean of 1.29 mV and a standard
deviation of 0.62 mV over the 20 seeds, in 10.3 CPU minutes.

No sign combination stands out. The trims cancel the pair offsets to within a trim step (about
0.7 mV at the pad), so the residual is set by where each DQ's eye centre falls on the Vref grid
(3.3 mV a code, the centre of the passing run rounded up) and by how far a sampler with a 15 mV pair
offset departs from the model's sum of trim table and offset (2.6 mV at the sampler input at trim
93, tt). The model's own residual in the run of 520c977 is 0.04 to 2.85 mV over every receiver,
corner and sampler.

## Open points

These are the known gaps of the present design, each with the run that shows it.

- Sign-off cost. `.ci/run` on a clean clone of commit b8ef0cd (the run of the results above) took
  63.9 minutes of wall time and 263.0 CPU-minutes (15507 s user, 275 s system) on this 8-core
  machine with no other simulation running, against 330.3 for 849b297, 344.8 for e58ddbf (the same
  code) and 422.9 for 2309f54 on the same machine. That is still over the 200 CPU-minutes that two cores can carry within
  CI's 120 minutes on a machine of this speed (the clean-clone run of 79441d8 took 1.7 times the CPU
  time here that it took on a quiet machine of the same kind). What is left is mostly the flow
  (97.2, of which detailed routing 80.5), the lane's transistor decks, 11.3 to 13.1 CPU-minutes at
  each of six corners (71.9 in all), and its six characterisations (25.3). The lane transient holds
  1133 devices for 21.8 ns ("Design notes", sections Lane and Sign-off cost). The idle word before
  the strobe's preamble, 2 ns of the 21.8, lets the delay lines settle from 0 V ("Design notes",
  section Lane); starting them from their idle levels would let it go. The flow's cost follows its
  cell count (next point). On two cores the flow's router runs with two threads, which cost 83.4
  CPU-minutes against 100.9 with four on the same global route of 849b297, and a run's CPU time here
  rises by about 40 % when every core is busy, so a two-core run may cost less than the figure here.
  No two-core run of this commit has been made.
- The logic's size and its flow's cost. The flow's synthesis maps `lyspod_top` to 14345 cells with
  2372 flip-flops (row flow_cells, at most 8000, stays in `signoff/pending` with out_of_reach and a
  record of each step in `doc/attempts/flow_cells/`; row flow_flip_flops, at most 2400, is met),
  after six recorded size steps from 36236 cells to 14130 ("Design notes", section Logic). The Vref
  decode of lyspod_top added 343 cells, and three proven-equivalent adder rewrites in lyspod_stats,
  lyspod_offset and lyspod_frame took about 100 off again. About 2400 flip-flops each need a gate in
  front, the eight error accumulators and popcounts are built of the kit's inverting full and half
  adders, and ABC adds about 1000 buffers. One flow run costs 97.2 CPU-minutes in the sign-off run of
  b8ef0cd, 80.5 of them in detailed routing, whose first pass leaves some 3300 violations of ASAP7's
  pin access on M2 for three more passes to clear.
- Model parameter files. The committed files in `model/params/`, which the logic bench and the plots
  read, were characterised before the two-level Vref selector and still carry the tree's Vref time
  constants (5.9 to 16.6 ns against 3.0 to 8.2 ns now) and taps (design review V2). The model's own
  Vref settling comes from one selector on its ladder, 2.8 times faster than eight selectors on one
  ladder (V1). Neither moves a row, because the dwell and the wake time exceed five time constants of
  the eight selectors at every corner.
- Clock-tree parasitics in the flow's timing. The flow's final OpenSTA times 96 nets of the sampler
  clock trees without wire parasitics, because it matches no SPEF record of their names, which
  carry the bus ports' brackets (Logic layout). The placement estimate on every net keeps both
  corners met (+13.4 ps setup slow, +10.2 ps hold fast, routed result of the sign-off run of 849b297, not made again on b8ef0cd). Scalar clock ports per DQ have not been
  tried.
- Release. `signoff run signoff/lyspodslice.toml --release` on a clean clone of commit 9f977af (the code of 2309f54 with flow_cells' out_of_reach naming its six step records): SIGNOFF OPEN lyspodslice (not signed off), with spec open on flow_cells alone (14067 cells against 8000, out of reach and printed unmet), the four faults, fault_layout among them, caught, 118.3 minutes and 579.8 CPU-minutes on this 8-core machine.
- Kickback wander on Vref. At ff_cold the wander at code 79 under PRBS7 is 4.55 mV, against 2.6 to 3.5 mV at the other corners (tb_vref on the two-level selector of dfca56d, schematic). A larger Cdec would lower it and lengthen every settling time constant, which the two-level selector has shortened to 3.0 to 8.2 ns.
- Strobe preamble. The slice needs six tCK of toggling preamble from the DRAM, because no matched delay sits in the DQ path ("DRAM timing the slice requires"). A matched delay would shorten it.
- Trained lane at the crossings. With every wire load doubled the lane carries PRBS with no error at
  all six crossings, but the model's eye height misses its 20 % at X5 (21.4 %), which stands in
  `signoff/pending` (datasheet, Crossed corners; "Design notes", section Lane). At X3 and X6 DQ 7
  now samples within 1.3 and 4.7 ps of the eye centre with a bit latency of its own (lane runs of
  commit 272fae9, schematic), where one latency for all DQ left it 18 to 22 ps late.
- Crossed corners. The passive crossings of the plain-deck benches ran with ngspice outside `signoff sim`, which refuses a passive scale that a deck's own text does not use (`signoff/pending`, crossings_passive_decks, and the datasheet, Crossed corners).
- A lane burst of 128 bits shows that the lane works on the trained codes. The error rate is judged by the model's sampling margin.
- The model runs in Verilator only, because its classes use queues, associative arrays and ref arguments that Icarus 13 does not support.

## Documents

- "lyspodslice datasheet" (`doc/datasheet.rst`): function, pins, registers, DRAM timing, figures at
  every corner with their run and source, the doubled wire loads, the crossed corners and the plots.
- "lyspod_logic" (`doc/logic.md`): bursts, receive path and its timing exceptions, calibration and
  training, lost receiver, idle.
- "Real-number model" (`doc/model.rst`): blocks, operation, sampling margin, knobs.
- "Design notes" (`doc/design_notes.rst`): failures met while building each part, with cause and fix.
- "Design review" (`doc/design_review.rst`): review findings and the runs that cover them.
- `doc/plots/channel_loss.png`: insertion loss and crosstalk of the interposer model at tt, made by
  `channel/plot_loss.py` (`make plots`).
- `doc/plots/eyes_corners.png` and `doc/plots/eyes_wire2x.png`: preamplifier output of the transistor
  lane at the four corners, and at the slow corners with doubled wire loads, made by
  `benches/plot_eye.py` from the lane runs of `make signoff` (`make plots`).
- `doc/plots/training_tt.png`: codes against time while the logic trains on the model at tt, made by
  `benches/plot_training.py` from `model/params/tt.txt` (`make plots`).
- `doc/plots/margin_ss_hot.png`: PRBS errors of the model at ss_hot against a strobe offset from the
  trained point with every trained code held, and the bathtub estimated from the model's setup and hold
  with 2 ps rms jitter, made by `benches/plot_margin.py` from `model/params/ss_hot.txt` (`make plots`).
- `doc/plots/pipeak_budget.png`: transfer function of the pi-peaking load from the network's equations,
  made by the budget script (`make budget`).

The pi-peaking load follows "Design Techniques for CMOS Broadband Amplifiers" (S. S. H. Hsu and
A. J. D. Jin), sections "Proposed pi-type Inductor Peaking (PIP)" and "Transfer Function of PIP
Topology".

The channel is the project's own model, and no compliance with a standard is claimed.
