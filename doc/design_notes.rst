Design notes
============

Each note is a failure met while bringing up the first-cut lane, with its cause
and the fix. Figures come from the block benches named in the note, on the
schematic.

Transmit
--------

- Serialiser on aligned clocks. A latch that closes on the edge that launches
  its own input is a race, and retiming every stage directly on the aligned
  1, 2 and 4 GHz clocks needs 21 latches. Stages 1 and 2 now run on clocks
  shifted by a quarter period (ck1 retimed on the falling edge of ck2, ck2 on
  the falling edge of ck4), which needs 13 latches. The smallest setup is
  70 ps at ss_hot (tb_ser_mux8).
- Clock buffer skew. A one-fin first inverter in ser_clkbuf left ckp 4.6 ps
  late, and two fins made it 3.2 ps early at ss because the pass-gate load
  varies with data. A two-fin first inverter with a two-fin PMOS in the
  always-on pass gate gives -0.8 to +2.4 ps.
- Driver gate edge. 252 fins of data switch in one segment gave a 45 ps leg
  gate rise from its Miller plateau. The data switch is now 3 fins a unit with
  an 8-fin static code switch and a 24P/12N last stage, for 11.7 and 13.1 ps
  (tb_drv, tt).
- Driver pad load. With the code switch next to the leg resistor its drain
  loaded the pad, and a rising edge through the termination took 20.5 ps. The
  data switch now sits on top, which hides the code switch when the leg is
  released (15.3 ps).

Channel
-------

- Two R-L skin sections fitted from 0.1 to 40 GHz left 8.7 % error in R(f). The
  fit now spans 0.1 to 20 GHz (1.5 %).
- An AC sweep that stopped at 50 GHz left 2.5 % truncation ripple in the
  inverse FFT of S21. The sweep runs to 100 GHz (1 %).
- The fitted line has 21 Ohm of DC resistance, because a 2 mm line loses its
  2 dB at 4 GHz mostly in series resistance. The far-end low level is
  therefore VDD x (48 + 21)/(108 + 21), 374 mV at tt, not 311 mV, and Vref is
  trained to the measured levels.

Receiver
--------

- Pi-peaking with no visible effect. The device capacitance alone (0.64 fF on
  the drain, 0.15 fF of sampler gates) put the load pole near the pad pole.
  Dummy gates bring Cd to 4.1 fF and Cg to 2.6 Cd.
- Output common mode. The Q resistors raise the DC load by 12 %, and
  Rd = 9 kOhm left 0.43 V at ss, too low for the sampler. Rd is 8 kOhm.
- CTLE against peaking. The degeneration zero widens the shorted-inductor
  stage more than the peaked one, so bw_ratio falls as the boost grows
  (2.09 at ss_cold with 800 Ohm and 66 fF). The zero is 600 Ohm with 88 fF
  (3.0 GHz, about 1.2 dB of boost at tt), for a ratio of 2.22 at ss_cold.
- Shorted-inductor copy. A bench-local rx_pipeak is replaced by the sign-off
  tool's copy of the cell of that name, so the ratio read 1.00. The bench now
  holds its own flat load under another name, which must be kept equal to
  rx_pipeak by hand.
- Sampler memory. SR latch inputs on the top of the NAND stacks gave the
  StrongARM outputs a load that depended on the stored bit, seen as 16 mV of
  offset carried from the previous decision. They moved to the bottom
  devices (0.2 mV).
- Sampler trim. Resistors switched at the tail left the off branches
  floating, and they still conducted (-4.8 mV at code 16). The trim is now a
  pair of one-fin devices whose gates are driven in opposite directions by
  resistor dividers from the code and its complement. Gates near 0.86 VDD
  hold the largest step between 2.84 and 3.07 mV over the corners.
- Parameter in place of a node. On an instance line with more than about
  100 nodes, ngspice put the value of the `.param vdd` in place of a node
  named `vdd`, which left the Vref ladder unpowered. Instances of vref_ladder
  and vref_mux connect supply nets with other names (vdd_rx in the lane).

Strobe
------

- Duty cycle in dqs_rx. A self-biased complementary converter gave -12 to
  +7 ps of duty error because its output midpoint follows the CML common mode.
  A five-transistor amplifier with a mirror equal to its pair holds ck within
  1 ps at every corner (tb_strobe).
- Spine repeaters with equal fins shortened the high time by 4 ps at tt,
  because the PMOS is slightly weaker. The output stage is 13 PMOS to 12 NMOS
  fins.
- Delay line load per node. More than about 3 fF on one node at ss_hot lost
  strobe pulses at 4 GHz, because the node no longer settled in half a strobe
  period. The load is spread over 26 switched stages (tb_delay).
- Floating load plates. An off switch leaves its capacitor's bottom plate
  floating, and the first edge after idle turns the switch on, so the first
  pulse shrank by 2 to 3 ps a stage and was lost at ss_hot. The load per node
  is at most 1.9 fF, and the switches sit at the bottom plate (top-plate
  switches lost the first pulse sooner).
- MOS-capacitor loads tied to the select lines failed the ss_cold operating
  point in chains of 16 or more. They were replaced by scaled capacitors with
  NMOS switches.
- Uneven steps. A load is 20 to 35 % stronger when its neighbours are loaded,
  and loads on the first cell (sharp input edge) and on the cell ahead of
  clk_split were 25 to 40 % stronger. Coarse loads fill in cell order with the
  fine loads just behind the front, and the first and last cells carry no
  switched load.

Lane
----

- The first lane run stood still: 0.7 ps in 11 minutes. The sparse solver
  factors the 7000-equation lane slowly. The lane runs with `.options klu`.
- Kit buffers slow the lane about fourfold. The parasitic views of the bench
  clock inverters and data buffers make the matrix stiff. Bench drivers and
  stand-in loads use the kit's plain transistor netlist, made at run time
  from the kit's CDL, and the flip-flops that load the samplers keep the
  parasitic views.
- The DQ termination was missing from the first lane deck, so the driver held
  the far pad at 0 V and the latency search found no data. The lane's own
  odt_pu now loads pad_rx.
- The delay line's span between codes 0 and 127 (276 ps at tt) is longer than
  a strobe period, so comparing the last edges of the two lines read 24 ps
  and the centring picked code 0. The span is now taken from the first edge
  of each line after the gate opens, which both lines take from the same
  strobe edge.
- Eight complete delay lines put about 930 devices in the lane, half the
  lane's simulation time. The seven lines of the other DQ reach the spine
  only through their input stages, so each is simulated as its first two
  cells with their loads off.
- The ff_cold lane stopped at 4.0 ns with "timestep too small" on the bare
  net between the two kit inverters of a bench clock driver. Bench nets now
  carry the same 0.15 fF x wirescale wire load as the IP's nets, and the run
  passes that point.
- With every wire load doubled, 110 um spine segments (2.75 kOhm, 33 fF) no
  longer reached full swing at 4 GHz, and the ss_hot lane at wirescale 2
  showed no sampler clock. A repeater now drives each 55 um segment, one per
  tap.
- At ff_cold the operating point under KLU put the node between the enable
  and code switches of a termination leg at -6 kV, so the DQ termination was
  off and the pad sat at 30 mV. The sparse solver finds the true point but is
  too slow for the lane's transient. The lane sets a nodeset at the rail on
  those nodes, and KLU then converges to the same point as the sparse solver.
- At a 2 ps maximum step the ff_cold characterisation run stopped at 7.3 ns
  with "timestep too small" on a switched-load node of the delay line at
  code 127. A 1 ps step runs through. Gear integration at 2 ps also ran, but
  moved the sampler clock edges by up to 6 ps against trapezoidal at 1 ps,
  so the lane uses trapezoidal integration at 1 ps at every corner.
- The sparse solver then failed the ss_cold operating point of the main run
  (gmin and source stepping both failed), while KLU found it. The floating
  bottom plates of the delay line's switched loads have no DC path but the
  off switches' leakage. The operating point now tries the sparse solver with
  a 1 TOhm shunt on every node, then KLU, then KLU with the shunt, and
  rejects any point with a node more than 0.1 V outside the rails.

Model
-----

- Verilator folded ``last + 1`` to a constant. A 64-bit local that both branches
  of an ``if`` assigned, and that a call used in between, was taken as its
  initial zero, so every edge response ended at grid point 1. The end point is
  now set once, ahead of the branches.
- Slot index one UI off. ``int'()`` rounds to nearest, so ``int'(x + 0.5)``
  moved every exact half up by one and the sent-bit record slipped by a UI
  against the decisions after a few hundred nanoseconds. The cast alone is used.
- Class handles in the inner loop. Verilator passes a handle by value for every
  method call, and each copy is an atomic reference count, which took a third of
  the run time. Channel, preamplifier, Vref and wake-up are modules, so the
  grid step reads plain arrays.
- Unrolled loops. The loop over 16 slots and 8 DQ that adds edge responses was
  unrolled with three inlined response additions in each copy, giving 13 MB of
  C++ and a 5 minute build. Builds use ``--unroll-count 4``.
- One evaluation of the logic per DQ clock edge. The eight DQ clock edges of a
  strobe edge fall at eight instants, and each forced a full evaluation of the
  logic (16 per 250 ps). The edges are handed to the logic on a 62.5 ps grid
  while decisions keep the exact times, which cut the training run from 35 to
  13 CPU seconds.
- Long quiet stretches. A line with no edges was still stepped at every grid
  point between bursts and through idle. A line with nothing pending for 2 ns now
  restarts its filter settled just before the next instant it is needed.
- Line level walking away. The synthetic ss_hot rising edge had not settled by
  the end of its table (5 ppm short), and every rising and falling pair left
  that residue in the line level. After 100 us of training the pad sat 46 mV
  low and a second read training put Vref 14 codes below the first. The
  responses now end exactly on the swing (zero for crosstalk), and a table
  that ends more than 1 % of the swing away is reported.
