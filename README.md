# lyspodslice

lyspodslice is a data-slice IP for an AI accelerator that reaches stacked DRAM over
a silicon interposer. A slice carries 8 DQ and a differential strobe at 8 Gb/s per
pin on a pseudo-open-drain (POD) bus, with half-rate clocking: the strobe runs at
4 GHz and both of its edges sample. It is a pre-layout design on the ASAP7
predictive low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V +-5 % and -40 to
105 C. One DQ and the strobe are built at transistor level as hand-written ngspice
subcircuits and run as a loopback lane through our own model of a 2 mm interposer
trace. The receiver's preamplifier uses pi-type inductor peaking, which buys
bandwidth with no extra bias current.

```
 bench clocks 1/2/4 GHz (kit inverters)      RTL prbs7 + ser16to8 (Icarus), kit buffers
        |                                              |
        +------------------------> ser_mux8 (8:1 CMOS tree) --> drv_pod (5 x drv_segment, 48 Ohm)
                                                                  | pad 150 fF
                                     2 mm coupled interposer ladder, aggressors on both sides
                                                                  | pad 150 fF
 odt_pu (4 x odt_segment, 60 Ohm) ------------------------------- rx pad --> rx_front --> rx_sampler x2 --> kit flip-flops
 vref_ladder --> vref_mux (7 b) -------------------------------------------- vref --'   (rx_preamp,      ^ clk, clkb
                                                                                        rx_pipeak x2,   |
                                                                                        rx_bias)        |
 DQS_t/c bench source 48 Ohm --> interposer copy per leg --> odt_pu x2 --> dqs_rx --> dqs_gate --> spine (440 um RC,
                                                                           4 x spine_rep, 8 taps) --> dly_line --> clk_split
```

## Results

All figures are from the `.ci/run` sign-off run on a clean clone (`signoff run
signoff/lyspodslice.toml`, bench `lane` and bench `preamp_ac`), on the schematic
(transistors, no layout). The lane compares 128 PRBS7 bits per corner, a count far
too small to show a low error rate; ngspice's devices are silent in transient.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared (lane) | 0 errors, 127 bits | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| eye height at the preamplifier output (lane) | at least 80 mV at ss | 549 mV | 487 mV | 563 mV | 550 mV |
| eye width at the preamplifier output (lane) | at least 0.50 UI at ss | 0.78 UI | 0.73 UI | 0.77 UI | 0.86 UI |
| energy per bit, E_dq + E_strobe/8 (lane) | at most 1.0 pJ at tt (stretch 0.7) | 0.377 pJ | 0.336 pJ | 0.335 pJ | 0.421 pJ |
| eye width, every wire load doubled (lane, stretch) | at least 0.50 UI at ss | | 0.71 UI | 0.76 UI | |
| eye height, every wire load doubled (lane, reported) | at least 80 mV at ss | | 488 mV | 571 mV | |
| preamplifier -3 dB bandwidth (preamp_ac) | at least 6 GHz at ss | | 7.66 GHz | 7.58 GHz | |
| bandwidth over the stage with inductors shorted (preamp_ac) | at least 2.0 at ss | | 2.27 | 2.22 | |

At tt the energy splits into 0.301 pJ/bit for the DQ (0.011 serialiser and
driver pre-drivers, 0.290 termination, preamplifier, Vref, samplers, delay line
and clock split) and 0.075 pJ/bit for one eighth of the strobe path. The codes
the lane found at each corner are printed in its log (at tt: zqpd 40, zqpu 40,
Vref code 79, delay code 84). The preamplifier bench also gives 7.63 GHz and a
ratio of 2.46 at tt, and 7.40 GHz and 2.72 at ff_cold (`signoff sim` of
`preamp_ac`, schematic). Sign-off reports the row prbs_errors (codes from the logic) as met at every
corner, but the codes come from the lane's own transistor runs, so the project
row `codes_from_logic` stays on the pending list until the logic finds them on
the model. The other rows of the specification (ZQ impedance, receiver
offset, delay line, model, logic and flow) are not measured yet and stand in the
pending list. The eye at tt is in `doc/plots/eye_tt.png`, made by
`benches/plot_eye.py` from the tt lane run; `channel/plot_loss.py` makes
`doc/plots/channel_loss.png`.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. Rows not met
yet, and the parts of the specification not built yet, are listed in
[signoff/pending](signoff/pending), which CI prints.

## Running it

Two commands do all the set-up on a fresh machine (they install the Python
packages in `requirements.txt` first):

```
make lane     # the typical-corner transistor lane, printing its figures
make test     # the unit tests of our measurement code
```

The project needs these tools on the path: ngspice 45 with OSDI, Icarus Verilog
(iverilog, vvp), Python 3.11, and `signoff`, the project's sign-off command.
`signoff run signoff/lyspodslice.toml` runs every bench at every corner and judges
each figure against the specification's limits (`make signoff`); its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `.ci/run` installs what it
uses, runs the tests and the whole sign-off, and prints the pending list.

## Blocks

Each leaf block is one subcircuit in `spice/`, and the levels above the leaves
(`ser_mux8`, `drv_pod`, `odt_pu`, `rx_front`, `spine`, `dly_line`) are included by
the benches. Passives are ideal elements scaled by the corner's rscale, cscale and
lscale, because the kit has none. Every local net carries 0.15 fF x wirescale.
Devices carry no junction-area parameters, as in the kit's own cells.

| Block | Ports | Function |
|---|---|---|
| ser_latch | d ck ckb q vdd vss | CMOS latch, transparent while ck is high |
| ser_mux2 | a b ck ckb q vdd vss | passes a while ck is high, b otherwise |
| ser_clkbuf | ck ckp ckn vdd vss | complementary clock phases |
| ser_mux8 | d0..d7 ck1 ck2 ck4 q vdd vss | 8:1 tree, d0 sent first; stages 1 and 2 run on quarter-period-shifted clocks |
| drv_segment | d oe zq0..zq5 pad vdd vss | 240 Ohm pull-down segment, six binary legs; d = 0 with oe = 1 pulls the pad low |
| drv_pod | as drv_segment | five segments, 48 Ohm |
| odt_segment | en_n zq_n0..zq_n5 pad vdd vss | 240 Ohm pull-up segment, active-low enable and code |
| odt_pu | as odt_segment | four segments, 60 Ohm |
| rx_preamp | pad vref cal en ibias outp outn vdd vss | NMOS pair with split tails and RC degeneration (zero at 3.0 GHz, tt); cal ties both inputs to vref |
| rx_pipeak | drain out vdd | one side of the pi-peaking load |
| rx_bias | iref en ibias vdd vss | tail bias mirror, off in idle |
| rx_front | pad vref cal en iref outp outn vdd vss | rx_bias, rx_preamp, two rx_pipeak and the dummy gates that complete Cg |
| rx_sampler | inp inn clk trim0..trim4 q qb vdd vss | StrongARM with a NAND SR latch and a signed trim (code 16 is zero) |
| vref_ladder | en tap0..tap127 vdd vss | resistor string from 0.40 VDD to VDD |
| vref_mux | tap0..tap127 code0..code6 vref vdd vss | two-level PMOS tap selector with a decoupling capacitor |
| dqs_rx | dqsp dqsn en ck vdd vss | CML stage and CML-to-CMOS converter |
| dqs_gate | ck gate ckg vdd vss | passes the strobe while gate is high |
| spine_rep | a y vdd vss | non-inverting spine repeater |
| spine | a t0..t7 vdd vss | 440 um of M7 RC, a repeater every 110 um, a tap every 55 um |
| dly_cell | a y fine coarse vdd vss | inverter with two switched capacitor loads (1 and 4 units) |
| dly_line | a y fine0..fine25 coarse0..coarse25 vdd vss | 29 inverting cells; the select lines are decoded from the 7 b code |
| clk_split | a clk clkb vdd vss | complementary sampler clocks |

The port lists of odt_segment (active-low code) and dly_line (decoded selects) and
the level rx_front were added to the plan's block table. The logic will drive the
complements and the decoded selects.

## The lane bench

`benches/lane.py` is the command behind bench `lane`. At each corner it:

1. runs the RTL (`rtl/prbs7.sv`, `rtl/ser16to8.sv`) in Icarus to write the 1 GHz
   data words, and two more seeds for the aggressors;
2. searches the driver and termination codes by a DC sweep of one segment each,
   to 240 Ohm at VDD/2 (`lyspod/zqsearch.py`);
3. runs a short characterisation transient of the whole lane (48 bits) with an
   extra delay line at code 127 beside the lane's own at code 0, and from it takes the pad's high and low levels (Vref code at
   their midpoint), the data latency to the preamplifier's eye centre, and the
   delay code that puts a sampler clock edge on an eye centre;
4. runs the lane with those codes: 20 words of 8 bits, the first 24 bits a
   lead-in and 128 bits compared;
5. reads the sampler flip-flops after each capture edge and compares each bit
   with the bit sent at the fixed latency from step 3, measures the eye at the
   preamplifier's differential output, and integrates each supply's energy.

The codes therefore come from the bench's own transistor runs at the corner, not
from the logic, which is not built yet; the project row `codes_from_logic` in the
pending list stands for this. The seven delay lines of the other DQ are simulated
as their first two cells, which is the load they put on the spine. Energy per bit
is E_dq + E_strobe/8, where E_dq is the serialiser, driver, termination,
preamplifier, Vref, samplers, the lane's own delay line and clock split, and
E_strobe is the strobe terminations, receiver, gate and spine. Bench clock and
data drivers use the kit's plain transistor netlist (made at run time from the
kit's CDL) and sit on a supply of their own. A short run proves no low error
rate, and ngspice's devices are silent in transient: the bit count is printed
beside the error count.

## Open points

These are known weaknesses of the first cut, with the block bench that shows
each (schematic, `signoff sim` on the bench named):

- The pi-peaking inductors come out at 0.21 to 0.39 uH, far above what a
  real on-chip inductor can be, because the preamplifier runs at about 40 uA a
  side with Rd = 8 kOhm and Cd = 4.1 fF (preamp_ac). The ideal-element rule of
  the specification lets the lane run, but the stage needs more current and
  capacitance before the inductors are realistic.
- The CTLE zero is weak (about 1.2 dB of boost at tt), because a stronger zero
  pulls bw_ratio under 2.0 at ss_cold (preamp_ac).
- The largest sampler trim step is 3.07 mV at tt against a 3 mV target
  (tb_sampler).
- The delay line has 116 devices, a unit step of 2.18 ps at tt and a range of
  155 ps at ff_cold (tb_delay), so the plan's 2.8 ps step is not met and the
  range does not cover a UI plus a passing window at ff_cold.
- The Vref selector settles in 87 to 159 ns after a code step (tb_vref).
- The strobe path's duty-cycle error was -7.7 ps at ss_hot with 110 um spine
  segments (tb_strobe); the spine now has a repeater every 55 um and has not
  been re-measured on its own.

## Documents

- `doc/design_review.rst`: the plan's review findings and the runs that cover them.
- `doc/design_notes.rst`: design failures met, each with cause and fix.
- `doc/plots/`: channel loss and the typical-corner eye.
- The pi-peaking network follows "Design Techniques for CMOS Broadband Amplifiers"
  (S. S. H. Hsu and A. J. D. Jin), sections "Proposed pi-type Inductor Peaking
  (PIP)" and "Transfer Function of PIP Topology".

The channel is the project's own model, and no compliance with a standard is
claimed.
