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
- Spine duty with doubled wire loads. Each repeater was a small inverter
  driving a large one, and the large one drove 55 um of M7. The two stages
  had different loads, so their rise and fall skews did not cancel, and t7
  was high for 112 ps at ss_hot with wire loads doubled (tb_strobe). Each
  55 um segment is now a pair of equal inverters, each driving half of it,
  and t7 stays within 1 ps of the gate output's high time. With 16N/18P fins
  the gate output reaches t7 in 119 ps at tt, against 176 ps with 8N/9P,
  which cuts strobe delay that the data does not see.
- First pulse after idle on the 8 b line. With NMOS switches in all 52 cells,
  every off plate on a node that idles high was pulled below vss by the first
  falling edge, and the first clkb pulse after idle was 44 ps short at tt
  (delay bench). Cells whose output idles high (odd cells and the input and
  output drivers) now switch their plates to vdd through PMOS devices
  (dly_cellp, selects active low), so leakage parks every off plate at its
  node's idle level. The first pulse is now within 0.1 ps of the rest.
- Rise and fall skew of mixed switches. An NMOS switch conducts better while
  its plate is pushed below vss (a falling node), a PMOS switch while its
  plate is pushed above vdd (a rising node). With N cells on the even nodes
  and P cells on the odd ones, one strobe edge met the weaker switch in every
  loaded cell, and at ss_hot clk was high for only 77 ps at code 208 with
  one-fin and two-fin switches. The skew falls roughly with the square of
  the switch RC, so the switches are now 3 fins (fine) and 8 fins (coarse).
- Coarse step after the switch change. The 8-fin coarse switch made a coarse
  load worth five fine loads, and the coarse steps reached 6.8 ps at ss_hot
  against 3.2 ps for the fine ones. The coarse capacitor is 1.25 fF.
- Sampler clock duty. With every wire load doubled, clk was high for 121.4 ps
  at code 0 at ss_hot. The line's loaded cells then shorten it further, by
  up to 4 ps over the code. The output stages of clk_split are now skewed
  (8P/5N on clk, 5P/8N on clkb), and clk and clkb stay within 125 +- 4 ps
  over code and corner (delay bench).
- The delay bench's operating point failed at ss_cold under every solver
  option (singular matrix in the kit flip-flops). The bench starts with uic
  from the idle state of the strobe path, in which leakage has taken every
  off plate to the rail of its switch.
- Delay bench cost. Stepping the code once a strobe cycle through the whole
  strobe path needs at least 64 ns of transient, about 14 CPU-minutes a
  corner. The bench holds code 0 from idle, which gives the absolute delays,
  the high times and the first pulse, and then visits the ten codes whose
  windows hold every neighbourhood of a stage that any code builds. The
  delay of a code is the code-0 delay plus the change of every stage whose
  neighbourhood differs from code 0. This takes 2.5 to 3 CPU-minutes a
  corner. Against runs held at one code from idle, the sum reads 0.3 to
  1.1 ps low at tt (codes 4 to 222) and at ss_hot (codes 254 and 255). Part
  of the difference is real: a plate switched off while the strobe toggles
  keeps another charge than one that leaked down over a long idle. The
  largest step at ss_hot (254 to 255) is 3.5 ps held at one code against
  4.3 ps summed, and the smallest at ff_cold (3 to 4) 0.90 ps against
  0.77 ps, so the rows read on the safe side.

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
