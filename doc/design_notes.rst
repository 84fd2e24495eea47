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

- Coils no chip holds (review L1). At 40 uA a side into Rd = 8 kOhm with
  Cd = 4.1 fF, Rd^2 Cd was 262 nH and the coils 210 to 394 nH. The load is
  now Rd = 195 Ohm with Cd = 35.1 fF (Rd^2 Cd = 1.333 nH), so Ld1, Ls1 and
  Ld2 are 1.07, 1.15 and 2.00 nH with Q resistors of 2.7, 2.9 and 5.0 Ohm
  (Q = 10 at 4 GHz). Each coil carries 10 fF per nH, half to AC ground at
  each end. With all 20 fF across it, 2 nH resonates at 25 GHz (36 GHz with
  one end grounded). The ratios to Rd^2 Cd and Rd1 = Rd2 = Rd are unchanged.
- Gain against bandwidth ratio at a fixed current. With the coils held to
  2 nH, Rd and Cd are tied (Cd = 1.333 nH / Rd^2), the shorted-inductor stage
  sits near 9 GHz, and the pad pole (60 Ohm into 150 fF and the pair's gate,
  13 GHz) narrows both stages. The ratio grows only as Rd falls or the
  degeneration grows, and both cost gain. At 2.0 mA the best points were a
  gain of 1.86 with a ratio of 2.11 at ss_hot, or 1.95 with 2.05 (Rdeg
  20 Ohm). The tails run 1.25 mA a side (2.52 mA with the reference at tt),
  for 2.08 and 2.19 at ss_hot (preamp_ac).
- Pair size and Cd. The pair is 1750 fins a side at 0.7 uA a fin (gm/Id near
  28). Its drain (23.4 fF at 5 GHz with the gates at AC ground) with the
  near-end coil capacitance and wire makes Cd = 34.6 fF, so no drain dummy is
  left. A larger pair gained gain but overfilled Cd. Seen from the drains in
  the bench, the pad-side gate behind the pad switch and the 60 Ohm pad feeds
  the pair's Cgd back as about 9 fF more. Cd and Cg/Cd = 2.63 at tt are
  taken with the gates at AC ground, as before, and the benches hold the
  rest.
- Cg/Cd over process. The dummy gates' capacitance moves from -15 % (ss) to
  +29 % (ff) while the pair's drain barely moves, so Cg/Cd spans 2.21
  (ss_hot) to 3.27 (ff_cold). The R1 dip needs a high Cg/Cd with R and L
  high; at ff_cold R and L are low, and preamp_ac shows 0.21 dB of peaking
  and no dip there.
- Output common mode. The load alone left 0.58 V at tt and 0.63 V at
  ff_cold. A shared Rcm = 21.6 Ohm from VDD to the load supply carries no
  differential current and sets 0.525 V at tt and 0.466 to 0.585 V over the
  corners.
- CTLE zero. Without degeneration the ratio was 1.66 at ss_hot, because the
  high-frequency boost is what offsets the pad pole. Rdeg = 25 Ohm with
  Cdeg = 1.06 pF puts the zero at 6.0 GHz and the pole near 8.5 GHz (0.4 to
  1.0 dB of transconductance boost). A 4 GHz zero gave 2.12 at ss_hot and an
  8 GHz zero 2.26 with almost no boost left at 4 GHz.
- Pad switch. The pair's gate is about 60 fF. A 270-fin PMOS pad switch
  (about 35 Ohm at 0.54 V) with a 10-fin NMOS is best at ss_hot: 150, 200
  and 400 fins gave 2.10, 2.17 and 2.16 there.
- Calibration tie. With one-fin tie switches, the leakage of the open
  270-fin pad switch pulled inp 7.8 mV off vref at ss_hot with the pad at
  VDD. The ties then leak into vref in normal mode whenever the pad is high
  (the PMOS tie sits at Vsg = 0). The first vref_mux held its output through
  about 700 kOhm, and there 16-fin ties moved vref by 21 mV at ss_hot
  (tb_preamp_tran with that source impedance). 8-fin ties
  hold inp within 1.0 mV in calibration and move vref by 10 mV at ss_hot
  with the pad high, a shift Vref training takes up. The pair's gain in
  calibration equals the normal-mode gain (preamp_ac cal_gain).
- Vref against the pair's gate. The vref-side gate is about 60 fF, and the
  sources' common-mode swing reaches vref through it. In a first lane run
  at tt with every wire load doubled (200 fF on vref, at vref_mux only) the
  output crossed zero with the pad at 0.575 V rather than at vref, and the
  eye at the samplers' threshold was 0.23 UI wide. 2 pF on vref inside
  rx_preamp held the wander to 2 to 4 mV in tb_preamp_tran. The tt lane
  then crossed at 0.54 V and gave 379 mV and 0.81 UI with no errors in 128
  bits at 0.592 pJ/bit (lane.py run by hand with a 50 uA reference). Vref
  then settled about ten times slower after a code change, see the next
  note.
- Vref settling behind 2 pF. The first selector picked the ends of an
  eight-tap segment with PMOS trees and a 7 x 75 kOhm local string between
  them, about 700 kOhm at its output. With 2 pF on vref its time constant
  was near 1.5 us, against the 40 ns that read training (five time
  constants a code) and the wake-up allow. The selector is now a binary
  tree of transmission gates straight off the ladder, 8 fins a device at
  the taps growing to 48 at vref, and the 2 pF sits inside vref_mux as
  Cdec, so rx_preamp carries no capacitor on vref. The ladder runs at
  250 uA (13.2 Ohm a step), because the eight selectors of a slice step
  together and share its tap resistance (up to 0.7 kOhm). One selector
  settles with 6.6 to 18.8 ns over the corners (tb_vref), and eight
  together with up to 31 ns at ss_cold (tb_vref_slice).
- Kickback wander at ff_cold. With Cdec at 1.7 pF (cscale 0.85) and the
  fastest sources, the wander at code 79 under PRBS7 is 4.53 mV at ff_cold,
  against 2.6 to 3.5 mV at the other corners (tb_vref). It is not fixed.
  Cdec at 2.5 pF would bring it near 3.6 mV and lengthen every time
  constant by a quarter, which puts eight selectors at ss near 38 ns.
- Selector leakage at 105 C. The off gate beside the path at each level
  leaks from its sibling subtree, which sits up to 64 taps away. At ss_hot
  this pulls codes 120 to 127 down by up to 1.26 mV and lifts codes 56 to
  63 by up to 1.04 mV (tb_vref, 0.4 of a step), while tt stays within
  0.19 mV.
- Enable edge in the Vref benches. With a 20 ps enable ramp the ss_cold
  transient stopped as the ladder began to draw current (time step too
  small at tap127), and an enable slowed by 1 kOhm into 100 fF stopped the
  front ends instead. The benches feed the ladder through that RC and give
  the front ends the ramp.
- Cost of the Vref benches. Eight selectors in one deck took 40 s an
  operating point under the default solver and 4 s under KLU, and a DC
  sweep of the code fell back to gmin stepping at every point. tb_vref
  sweeps the taps in a transient staircase with Cdec set to 1 fF by alter,
  and holds one selector as the lane does. tb_vref_slice holds the eight
  selectors with the pads high.
- Tail headroom. At the lane's Vref (0.77 VDD) the tails see 0.231 V at
  ss_cold. 300-fin tails (4.2 uA a fin) give 95 % of the current they carry
  at the mirror's own 0.356 V there, and lose only 6 % more at 0.15 V.
- Dummy gates over the swing. In tb_preamp_tran (389 mV pad swing) the
  outputs span 304 to 626 mV at ss_cold, above the 0.27 V threshold of
  nmos_lvt there (350 nA a fin at 50 mV), where the gate capacitance is 72 %
  of its value at the common mode. Stiffer 600-fin tails steered a cleaner
  2 Id and reached 294 mV, so the tails stay at 300 fins.
- Shorted-inductor copy. A bench-local rx_pipeak is replaced by the sign-off
  tool's copy of the cell of that name, so the ratio read 1.00. The bench
  holds its own flat load under another name: rx_pipeak with each inductor
  replaced by a 0 V source, so the Q resistors and both halves of every coil
  capacitance stay where they are. It must be kept equal to rx_pipeak by
  hand.
- Sampler memory. SR latch inputs on the top of the NAND stacks gave the
  StrongARM outputs a load that depended on the stored bit, seen as 16 mV of
  offset carried from the previous decision. They moved to the bottom
  devices (0.2 mV).
- Sampler trim. Resistors switched at the tail left the off branches
  floating, and they still conducted (-4.8 mV at code 16). The first fix was a
  pair of one-fin devices whose gates were driven in opposite directions by
  resistor dividers from the code and its complement.
- Sampler trim range. With cal set, the preamplifier's 15 mV pair offset
  reaches the sampler times a DC gain of up to 4.3, plus the sampler's own
  15 mV, so the trim must cover +-80 mV. The 5 b dividers reached -42.6 and
  +40.3 mV at ss_cold and were built from 21 MOhm units. The trim is now 7 b
  (code 64 is zero) from two R-2R ladders with 200 kOhm legs into a three-fin
  trim pair. It reaches at least -103 and +102 mV with steps of 1.46 to
  2.31 mV at every corner and at 0.45, 0.52 and 0.60 V of common mode, and
  the sampler draws at most 14.8 uA of static current (tb_sampler).
- Trim step against common mode. With the trim gates on fixed levels near
  0.83 VDD, a two-fin trim pair gave 0.41 to 0.81 mV of threshold per mV of
  gate difference between 0.60 and 0.45 V of common mode, because the input
  pair's overdrive moves with the common mode and the trim pair's does not.
  Each trim gate now takes 0.71 of the input common mode through two
  200 kOhm resistors from inp and inn, so both pairs see nearly the same
  overdrive. The resistors are a 400 kOhm differential load on a 195 Ohm
  preamplifier output and carry no differential current.
- Ladder switch resistance. Inverters of one fin in every ladder leg left the
  63 to 64 step at -0.17 of the mean at tt (non-monotonic), because their
  resistance adds to every 200 kOhm leg. Two-fin buffers with 101.5 kOhm series
  resistors keep the ladder steps within -16 and +8 % of the mean over the
  corners.
- Trim bench runtime. Every operating point of the sampler with its flop falls
  back to gmin stepping (about 1 s each), and a transient sweep over all 128
  codes took 24 000 time points because the trim gate node settles with a
  0.4 ns time constant. The bench bisects the threshold at the codes on both
  sides of the carries into bits 5 and 6 and at both ends, placing each window
  from the mirror code (the ladders are symmetric about code 64).
- Parameter in place of a node. On an instance line with more than about
  100 nodes, ngspice put the value of the `.param vdd` in place of a node
  named `vdd`, which left the Vref ladder unpowered. Instances of vref_ladder
  and vref_mux connect supply nets with other names (vdd_rx in the lane).

- Sampler load in preamp_ac. preamp_ac loaded the front end with a 4-fin
  stand-in held in reset. It now carries the two rx_sampler cells with their
  trim networks, one deciding and one in reset, as the lane presents them.
  Even with a ``.nodeset`` the deciding latch settled on its metastable
  balance (both outputs near 0.34 V at tt), because ngspice releases the
  nodeset before Newton converges. A 0 V bench feed through 1 H now holds its
  outn low at DC only, and the deck stops unless the latch is split by
  0.8 VDD. The bandwidth moved by 0.1 %.

Strobe
------

- Duty cycle in dqs_rx. A self-biased complementary converter gave -12 to
  +7 ps of duty error because its output midpoint follows the CML common mode.
  A five-transistor amplifier with a mirror equal to its pair holds ck within
  1 ps at every corner (tb_strobe).
- tb_delay had stopped working at every corner. The bare line took its supply
  from a net named vdd, which ngspice replaces with the vdd parameter's value
  beyond about the hundredth node of an instance line (the 8 b line has 108),
  so the line had no supply, and once that was seen the operating point still
  failed on the floating switch plates. The bench now powers the line from its
  own net and sets rshunt=1e12 as the lane deck does. At tt it gives a largest
  step of 2.30 ps and a range of 497.7 ps, against 2.44 ps and 497.3 ps from
  the delay bench.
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
- Delay bench step. The bench's transient is held at its maximum step
  everywhere, so its cost follows that step alone (tt: 135 CPU-s at 1 ps,
  108 at 1.5 ps, 73 at 2 ps). At 2 ps, trtol=1 added 3 time points to
  4093, and reltol=2e-3 gave the same points with no saving. With a 2 ps
  step every edge of the path arrives late, by 1.7 to 3.7 ps at code 0, but
  the figures the rows judge move far less, because they are differences of
  edges that share the error. The bench runs at 2 ps and costs 73 to 106
  CPU-s a corner. Against 1 ps, with the delay bench's own deck:

  =======  ===============  ===========  =============  ===========  ===========  ==================
  Corner   CPU-s, 1 / 2 ps  step (ps)    min step (ps)  range (ps)   duty (ps)    table against code
  =======  ===============  ===========  =============  ===========  ===========  ==================
  tt       135 / 73         2.40, +0.04  1.09, +0.003   498.5, -1.2  2.30, -0.05  within 1.2 ps
  ss_hot   152 / 86         4.25, +0.00  1.53, -0.001   847.7, -0.9  3.75, -0.02  within 0.9 ps
  ss_cold  190 / 106        3.68, -0.01  1.43, +0.005   758.8, -0.9  2.69, -0.13  within 1.0 ps
  ff_cold  168 / 101        1.46, +0.01  0.77, -0.02    281.3, -1.6  2.27, +0.28  within 1.6 ps
  =======  ===============  ===========  =============  ===========  ===========  ==================

  Each cell gives the 1 ps figure and the change at 2 ps. The delay against
  code, relative to code 0, reads short by at most 0.6 % of the range, and
  no single step moves by more than 0.08 ps. The clock high times move by
  0.28 ps at most (ff_cold).

- Strobe receiver duty behind the channel. The single five-transistor
  converter of dqs_rx sends its rising edge through the mirror and its
  falling edge straight through. Behind the channel's slower strobe edges
  ck was high 7.3 ps too short at ss_hot (2.4 ps at tt), and the 55 inverting
  stages of the line turned that into a clk of 133.2 ps high and 116.5 ps
  low in the lane. dqs_rx now has two mirror-image converters whose inverted
  outputs a one-fin cross-coupled pair merges, so each edge takes one
  mirrored and one direct path. ck is within 0.4 ps at every corner.
- Delay bench blind to the receiver. The delay bench drove dqs_ck from a kit
  inverter and read 3.7 ps of duty error at ss_hot against the lane's 8.4 ps.
  It now drives the strobe from the DRAM source through the channel copies,
  pads, terminations and dqs_rx, as the lane does. With the old cells it
  reads 133.5 and 116.5 ps at code 82.
- Split skew after the receiver repair. clk_split's output stages had been
  skewed against the old bench, so with the receiver centred clk was high
  128.3 ps at ss_hot. N3 is now 6 fins and N7 7 fins. The delay bench's worst
  duty error is 2.8 ps, at ss_hot with doubled wire loads, because the line's
  loads still move the duty by -2.0 to +2.4 ps over code there.
- Complement phase early. With the duty centred, the odd sampler still sat
  3.7 ps early against the even one in the ss_hot lane (5.2 ps off the eye
  centre with doubled wire loads, over the 5 ps placement row). The model's
  tables carried the same skew, so training could only split it between the
  two samplers. The delay bench now prints phase_error_ps, the worst of clkb's
  rise after a rising strobe edge less clk's rise after a falling one over the
  code: -0.6 to -5.0 ps at ss_hot (-1.9 to -6.1 ps doubled), -1.5 to -3.5 ps at
  ss_cold, -1.5 to -2.9 ps at tt. The complement's pass gate at 3 fins outran
  the true phase's predriver. At 2 fins it reads -3.3 to +1.1 ps at ss_hot
  (-4.1 to +0.1 ps doubled), -1.9 to +0.1 ps at ss_cold, -1.5 to -0.2 ps at tt
  and within 0.5 ps at ff_cold, with the duty error at most 2.75 ps. A dummy
  inverter load on ca as well (6 and 8 fins) centred ss_hot better but took
  the doubled-load duty error to 3.2 and 3.4 ps, over 3 ps. The rest of the
  spread is the delay line's own duty over the code.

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
- The operating-point check counted the bench controls as circuit nodes. The
  pod_source controls run from 0 to 1 V whatever the supply, so a stimulus
  whose first aggressor bit was 0 put a control 0.335 V above a 0.665 V rail
  and every option set was rejected as a false point. At legal crossings with
  doubled wire loads (ss_cold at 105 C and 0.735 V, ff_cold at 105 C and
  0.665 V) every option set was found to fail with a singular matrix at the
  dummy MOS-capacitor nodes and inside the kit flip-flops. The lane now solves no
  operating point. Its transient starts with every node at 0 V (`uic`) and
  ramps the supplies and the reference current from 0 in 100 ps. The rail
  check leaves out every net that a bench source drives and covers every
  saved circuit node over the whole run.
- ngspice's transient operating point (`optran` with a supply ramp) was tried
  first. Over 20 ns in 50 ps steps it gave a point in 12 s, but Vref was still
  at 0.265 V against 0.565 V and the reference current had not come up (iref
  at 0.14 V against 0.35 V). With 1 ns steps it stopped on a singular matrix
  at a dummy drain of the front end. It is not used.
- After the supply ramp Vref stood 15 mV low (ss process at 105 C and
  0.735 V, wire loads doubled) and recovered with the selector's 20 to 37 ns
  time constant, well into the burst. Vref now starts from a deck of the
  ladder and selector alone, powered up the same way and run for 600 ns, and
  a bench switch holds the lane's Vref at that value until 1 ns.
- The Vref deck stopped at 0.2 ns with "timestep too small" on the ladder's
  top tap at ss_cold with doubled wire loads. The tap hangs on a 1 Ohm strap
  with a 0.3 fF wire load. Trapezoidal integration lost it even with 100 ps
  steps at most, and Gear integration with 1 ns steps. The deck runs Gear
  integration with steps of at most 100 ps.
- With the strobe source on the L grid, the static preamble reaches dqs_gate
  57 ps after its own L(n) at tt, while a gate bit reaches the gate input
  ser_latency (531 ps) after its L(n). A gate centred in the static preamble
  then needs gate_open = -2, two UI before the announcement word, which the
  logic's 0..63 field cannot hold. The lane takes -16..63 and prints the
  value.
- The sampler clocks move while the supplies ramp (clkb rises at 78 ps at tt).
  Decisions are numbered from the gate's opening edge, so these edges are
  never counted.
- Lane step. The lane's transient is held at its maximum step almost
  everywhere, so its cost follows that step. Trapezoidal integration with a
  larger step delivers every edge of the strobe path late, and the sampler
  clocks move later against the data eye. We reran the main deck of the tt
  and ss_hot lanes with the codes of the 1 ps run held, so only the step
  changes. At 2 ps the samplers move 1.2 ps late at tt, more than the 1 ps
  we allow, and at 1.5 ps 0.56 ps. The lane runs at 1.5 ps. Changes against
  1 ps:

  ======  =========  ===============  ===============  ==============  ====================  =============  ===============
  Corner  Step (ps)  Lane deck CPU-s  Eye height (mV)  Eye width (UI)  Sampler offsets (ps)  clk high (ps)  Energy (pJ/bit)
  ======  =========  ===============  ===============  ==============  ====================  =============  ===============
  tt      1          1030             384.4            0.8294          22.56, 23.12          128.47         0.5998
  tt      1.5        679              -0.36            +0.0002         +0.56, +0.50          -0.09          +0.0000
  tt      2          601              -0.53            +0.0006         +1.26, +1.16          -0.21          +0.0001
  ss_hot  1          954              350.6            0.8066          11.68, 15.73          132.80         0.5471
  ss_hot  1.5        725              +0.00            +0.0003         +0.39, +0.36          -0.04          +0.0000
  ss_hot  2          541              +0.01            +0.0006         +0.90, +0.83          -0.10          +0.0000
  ======  =========  ===============  ===============  ==============  ====================  =============  ===============

  The 1 ps CPU times are from the bench's own run. The run was shared with
  other jobs (load 3 to 5 on 8 cores), so CPU times scatter by about 10 %.
  The clock low times and the capture slack move by less than 0.1 ps, and
  no run makes an error. The lane's characterisation run at 2 ps (tt)
  moved pad_low by 0.7 mV and the delay span by 1.1 ps, which took the Vref
  code from 78 to 79 and the delay code from 140 to 139.

  The whole bench, with the codes found by its own characterisation run:

  =======  =========  =======  ===================  =============  ===============  ==============  ====================  ===============
  Corner   Step (ps)  CPU-min  Codes (Vref, delay)  Errors / bits  Eye height (mV)  Eye width (UI)  Sampler offsets (ps)  Energy (pJ/bit)
  =======  =========  =======  ===================  =============  ===============  ==============  ====================  ===============
  tt       1          22.7     78, 140              0 / 128        384.4            0.8294          22.56, 23.12          0.5998
  tt       1.5        17.4     79, 140              0 / 128        382.4            0.8241          23.01, 23.52          0.6000
  ss_cold  1.5        18.7     79, 127              0 / 128        409.9            0.8209          -33.34, -32.05        0.5387
  ff_cold  1.5        18.3     77, 124              0 / 128        370.7            0.8413          23.99, 23.42          0.6582
  =======  =========  =======  ===================  =============  ===============  ==============  ====================  ===============

  At tt pad_low moved by 0.3 mV and the Vref code rounded to 79 in place of
  78. Vref then starts 3.2 mV higher, and the eye loses 2.0 mV (0.5 %) of
  height and 0.005 UI of width. The ff_cold run started its burst one word earlier (see the
  lead-in below) and ran through at 1.5 ps, as did ss_cold. Point counts
  are the steadier measure of cost: the main deck at tt took 17187 time
  points against 24449 at 1 ps, and its characterisation run 4598 against
  6445.
- Lane lead-in. Starting the burst in word 1, one idle word earlier, would
  take 2 ns (9 %) off the lane's main run. At ss_cold the characterisation
  run then stopped with a delay span of -371 ps between codes 0 and 255.
  The delay lines start from 0 V and ripple for about 1.4 ns after the
  supply ramp, and the probe line's output still moved at 1.26 ns, after
  the first strobe edge at the gate (1.07 ns). The burst stays in word 2,
  and the idle word is what lets the lines settle. We left the end of the
  run as it is. The last burst decision at tt comes 0.74 ns before the
  stop and its capture needs about 0.2 ns, so at most 2 % of the run could
  go, less at the slow corners.

Start-up of the burst lane was run at every corner and at the crossings of the
specification's ranges, all with wire loads doubled. Bench lane_startup powers
the lane up and runs it to 4.3 ns, past the gate's opening, the static
preamble and the first strobe edges at the samplers. Each run is
`signoff sim signoff/lyspodslice.toml lane_startup --corner CORNER OPTIONS --at wirescale=2`
with the options below. Every run passed the rail check and showed sampler
clock edges after the strobe began toggling. The Vref error is its mean from
the static preamble to the end of the run, less its start value.

=======  ======================================================  =========  ===============  =============  =========
Corner   Options                                                 Vref (mV)  Vref error (mV)  Sampler edges  CPU (min)
=======  ======================================================  =========  ===============  =============  =========
tt                                                               537.9      0.40             6              2.9
ss_hot                                                           511.2      0.24             4              3.1
ss_cold                                                          511.0      0.28             5              3.8
ff_cold                                                          564.7      0.57             7              3.1
ss_cold  ``--at vdd=0.735``                                      564.7      0.29             6              3.7
ss_hot   ``--at vdd=0.735``                                      564.9      0.25             5              3.0
ff_cold  ``--at temp=105 --at vdd=0.665``                        511.2      0.53             6              3.0
ss_cold  ``--at rscale=0.85 --at cscale=0.85 --at lscale=0.85``  511.1      0.57             5              3.9
ss_hot   ``--at rscale=0.85 --at cscale=0.85 --at lscale=0.85``  511.4      0.53             5              2.8
ff_cold  ``--at rscale=1.15 --at cscale=1.15 --at lscale=1.15``  564.6      0.21             7              3.1
=======  ======================================================  =========  ===============  =============  =========

- Lane strobe late by half its ramp. The lane started each DQS control ramp
  at L + tx_pad_delay, while the model and the strobe characterisation centre
  the ramp there, so every sampler of the lane sat 10.0 ps later than the
  logic had trained it. The control edges are now centred on their instants,
  as the aggressors' already were.
- Sampler offset taken at the clock edge. The lane compared the sampler
  clock's mid-swing with the eye centre, while the sampler decides
  samp_tsample later (1.1 to 4.8 ps over the corners). The model places that
  instant on its eye, so each decision is now timed at the clock crossing
  plus the characterised samp_tsample.
- Samplers still early after the phase repair. With clk_split's complement
  phase slowed, both samplers sit early and within 4.6 ps of the eye centre
  at every corner (development runs of ``signoff sim ... lane`` on the
  committed cells: -0.4 and -1.5 ps at ff_cold, -0.6 and -1.8 ps at ss_cold,
  -0.7 and -2.1 ps at tt, -2.1 and -4.0 ps at ss_hot, -2.7 and -4.5 ps at
  ss_hot with doubled wire loads). The common part, about 1 to 3.6 ps, is
  the model's own: its preamplifier delay comes from the AC fit and its
  serialiser latency from single edges rather than a PRBS, and its delay
  tables read 0.7 to 2.3 ps short at mixed codes. The placement rows hold it
  at 5 ps; taking those delays from the lane's own waveforms is the next
  repair.
- Pad levels at a crossing. At ss, -40 C and 0.735 V with doubled wire loads
  (crossing X1) the characterisation's DC operating point of the far pad
  settled, after gmin stepping, on -72 V. The levels deck now retries once
  with source stepping (gminsteps=0), which gives 0.735 and 0.402 V there;
  the locked corners pass on the first try, so their figures are unchanged.
- Model eye taller than the lane's. At crossing X5 (ss, -40 C, 0.665 V, fast
  passives, doubled wire loads) the model's eye height is 21.4 % above the
  lane's. The lane's preamplifier output spans -211 to +269 mV (1st and 99th
  percentile) against the model's -272 to +246 mV, while DC sweeps of the
  front end at the characterised Vref, at the lane's Vref and with the
  lane's 15 mV pair offset all saturate near -190 and +205 mV at the pad's
  levels. The difference is in the pi-peaked overshoot, which the model's
  linear fit makes symmetric and the transistors do not. Not mended yet
  (signoff/pending).
- Read window at the bottom of the range. At crossing X3 (ff, 105 C,
  0.665 V, doubled wire loads) the strobe path is 701 ps long. DQ 7 trains
  to code 37, where the other taps' spacing (164 down to 41 in steps of
  about 20.5) puts it near 20, and its samplers sit 19.1 and 17.7 ps late on
  transistors. The model sees the same: setup 58.7 ps against hold 18.2 ps at
  DQ 7, margin 0.291 UI. At X6 (ff, -40 C, 0.735 V, slow passives, doubled
  wire loads) DQ 6 and DQ 7 train to 33 and 30 where about 27 and 12 are
  due, DQ 7 sits 22.4 and 20.9 ps late and its model margin is 0.210 UI. So
  the passing run that the logic kept is cut short
  on its early side near the bottom of the range (a run that starts at code
  0 is dropped, one that starts just above it is not). The run itself was not
  traced. Not mended yet (signoff/pending).
- Lane without receiver offsets. The lane trained the model with its pair
  offsets at zero and carried no delvtrand, so its trims came out at 63 and
  64 at every corner. The lane's front end and samplers now carry 15 mV on
  each input pair (ppp), the bench measures their offsets on transistors as
  the offset bench does, and the model trains with them (trims near 90).
- Cell variants in a deck. ngspice keeps the first of two ``.subckt``
  definitions of one name and only warns about the second, so a variant cell
  included after the sign-off netlist silently ran the old cell. Variants
  carry their own names (rx_front_r7_ppp and so on), and a bench includes a
  schematic only where the netlist has no cell of that name.

Logic
-----

- Gate placement. The first gate training placed the opening at the middle
  of the first three equal bit latencies seen from the top, which assumed one
  decision lost per UI step in the toggling preamble. A gate that opens while
  the strobe is high still passes a late rising edge, so the latency falls by
  two every two UI and stays flat one UI into the toggling preamble. On the
  stand-in slice the gate opened 75 ps before the first toggling edge. The
  opening is now the lowest of the three, two to three UI before that edge
  for either resting level of the strobe (tb_lyspod_logic, cases nominal and
  late_strobe).
- Lost receiver on a clean link. The run detector seeded each burst with a
  filler whose newest bit was 1, so a first word that began with PRBS7's
  seven ones gave eight ones in a row and set rx_lost. Windows that reach
  into the previous word are now masked on the first word of a burst.
- Clipped Vref range. Read training first kept the old codes of a DQ whose
  Vref range reached code 127, and the old delay sat outside the eye, so the
  PRBS run failed on that DQ. The centred codes are now written wherever they
  exist and read_fail still stands (case clipped).
- Yosys's own Verilog reader rejected functions with a logic return type in
  the FIFO and the offset search. They are inline expressions now, so the
  logic reads with either the native reader or slang.
- Reset in Icarus. A reset net initialised to 0 at time 0 gives no falling
  edge, and the FIFO's write side, reset by the re-arm, stayed unknown in the
  first burst. The benches start reset unknown and assert it at 1 ps.
- Delay search with DQ skew. Gate training kept the first delay code at which
  a DQ received one burst. That code can sit on the edge of the eye, where the
  bit latency moves by one from burst to burst with the pattern, so the gate
  sweep never saw every DQ at one latency and gate_fail was set. On the
  synthetic files this happened to DQ 4 at tt and ss_hot with 3 ps of strobe
  tap skew per DQ, and to one DQ at tt with 12 ps. The search now tries every
  fourth code, runs each trial twice, and puts each DQ in the middle of the
  run of equal latencies nearest code 128.
- Gate placement after a runt. While the gate is stepped down, its close
  passes the end of the static postamble, and the few ps of released strobe
  that slip through make a runt sampler clock pulse. The model hands clock
  edges to the logic on a 62.5 ps grid, and its event heap popped edges on
  one grid point in any order, so rx_clk was sometimes left high after the
  burst. The next burst's deserialiser then started from an rx_clkb edge and
  its latency moved by one. With every DQ required to be flat, that one burst
  pushed the placement down to 3 to 40 ps into the static preamble (synthetic
  ss_hot, and ss_cold with 12 ps of tap skew, and with the bench strobe moved
  in 14 ps steps also tt, ff_cold and the draft tt). Edges on one grid point
  now leave the heap in the order of their exact times. The logic also runs
  each gate step twice and places the gate where at least half of the DQ are
  flat, so one disturbed burst on one DQ no longer moves it. Over a 112 ps
  sweep of the bench strobe the opening then stays at least 141 ps from
  either end of the static preamble at every corner (synthetic files and the
  draft tt).

- Deserialiser at 4 GHz. The first deserialiser counted down to each word
  edge with a 6-bit counter and compared a 7-bit count of built words with
  the burst length on every rx_clk edge. After global routing of the first
  flow run its setup slack was -301 ps at the slow corner with the 5 % cell
  derate, with about 117 ps of the 250 ps period left for logic after the
  flop. On the platform's default RVT cells a flop alone, 87 ps from clock to
  output and 34 ps of setup at the slow corner, missed the 125 ps half-cycle
  path from rx_clkb to rx_clk by 19 ps (OpenSTA on the synthesised netlist).
  The logic now uses the kit's LVT cells, as the rest of the slice does, and
  every path inside one sampler clock is one or two gates deep: the word
  edge is a one-hot ring of eight, the word edges to let pass first are a
  thermometer, lyspod_frame works out both framing plans on the word clock,
  the first rx_clk edge only takes the order of the two sampler clocks into
  a flop, the word strobe (word_due) is a flop set on the edge before, the
  FIFO takes its slot, its full flag and its next pointers one edge ahead,
  and only the count of built words keeps an adder, which the constraints
  give its eight sampler clocks (tb_lyspod_deser, 48 bursts over both first
  edges and many latencies; logic bench, 25 cases).
- Sampler inputs against the clock tree. With the decisions' 50 ps input
  delay taken at the mean arrival of the rx_clk tree (80 ps, two BUFx24
  stages for about 115 flops), the budget lost that tree's 35 ps lead over
  the two-flop rx_clkb tree, and every even_capture missed by up to 16 ps
  after global routing. The samplers fire on the clock as it reaches the
  logic's port, so the budget now counts from the port's edge.
- Word into the FIFO. The FIFO memory took the word through the
  deserialiser's odd_start mux, its buffer and the slot's enable mux, 21 ps
  short after global routing. The word now leaves the deserialiser through
  a flop one sampler clock after its word edge, and the write strobe with
  it, so the last word needs two rx_clk edges after its last decision, which
  the six tCK of toggling postamble give.
- First word after idle. The sum of the eight DQ's first-word errors sat in
  series with the tests that pick them, and missed the 2 ns word clock by
  199 ps under the derate. The picked errors are held one word clock and
  summed there.
- Cost of the flow. The first routed run computed the pin access points in
  global routing (466 s of wall time on 3 threads) and again in the
  detailed router (24 CPU minutes); the router now reuses the first
  (-no_pin_access). Its first pass still took 95 CPU minutes for the 43872
  instances and left 9536 violations, so one flow run costs about as much
  CPU time as the rest of the sign-off or more. It ran as make flow, outside
  the sign-off, until the logic was smaller (below); it is now the sign-off's
  bench flow.

- A logic too large for its flow. The logic as first built held 6157
  flip-flop bits, every one on an asynchronous reset, and mapped to 36236
  cells (5991 DFFASRHQNx1, each with a tie cell for its unused pin and an
  inverter for its QN output), whose detailed routing alone cost more CPU
  time than the whole sign-off. The logic was rebuilt lean in six steps,
  each measured by the flow's own synthesis (cells, flip-flops):

  1. Storage written before it is read lost its reset, the offset search
     serves the 16 samplers in turn, gate training correlates only the
     burst's third word, read training keeps its windows as first code and
     width, the FIFO is three words deep with its pointer synchronised on
     the 1 GHz clock, and the transmit words of DQ 1 to 7 are fixed XOR
     functions of DQ 0's generator: 19712 cells, 2602 flip-flops.
  2. Resets on the word and 1 GHz clocks made synchronous (the async
     flip-flop has only a QN output, so each cost an inverter and a tie
     cell), a word of sixteen equal bits in place of the run detector, the
     error count as a tree of adders, read training on one update path that
     the DQ records pass in a ring, and gate training on one decision path
     with the bit latency taken from the third word's place in the PRBS7
     period: 16216 cells, 2549 flip-flops.
  3. The FIFO's memory bits as one and-or gate each, with the slot's
     complement in flops, a one-hot read select, the deserialiser's shift
     register taking its pairs in word order so that no word mux follows it,
     and the checkers counting their words down: 15058 cells, 2605
     flip-flops.
  4. A thermometer gate word, register writes through one mux a bit with
     reset values and sequencer results on shared data paths, the offset
     search on one balance of ones and zeros, the bit counter in words, and
     the checkers' word results held in flops for timing: 14328 cells, 2665
     flip-flops.
  5. One ring of records shared by the two trainings, and the gate and ZQ
     results left in the registers that hold them: 14047 cells, 2397
     flip-flops.
  6. The choice of a word's first decision folded into the FIFO's write
     gates (after the word-order shift register of step 3 was undone for
     timing, below), the FIFO's one-hot entries decoded from its Johnson
     pointers, the checkers' done flag left combinational, the gate
     training's candidate and gate step in one register, and the first
     word's place taken from a count of the words sent in place of a second
     place table: 14130 cells, 2358 flip-flops (flow run of the final RTL).

  The flip-flop row is met. The cell row is not: about 2400 flip-flops each
  need at least one gate in front, the eight error accumulators and
  popcounts are built of the kit's inverting full and half adders (an
  adder bit is the adder cell and two inverters), and the ABC mapping adds
  about 1000 buffers. See signoff/pending for the figure.
- Word count at the switch to gate training. The checker compared its
  word count with the burst length, which changes with the announcement
  word. An offset burst of four words followed by a gate burst of three
  left a count of four against a length of three in that one cycle, and
  the still-set padding flag advanced the expected sequence by one word,
  so every later compare failed (tb_lyspod_logic, case nominal). The
  checker now counts the burst's words down to zero.
- Gate trial unset. The lean gate training no longer cleared the gate
  trial at its start, so the burst's close was unknown and the burst never
  left its tail (tb_lyspod_logic, case nominal). It is cleared again.
- Word order in the shift register. Step 3 above had the deserialiser's
  shift register take each edge's two decisions in word order, so that no
  word mux followed it. The pair of the second rx_clk edge was taken in the
  order of the reset plan, which for the shortest latencies holds decision 0
  (tb_lyspod_deser, latencies 0 and 1), and once that pair took its order
  from the plan being loaded, the path from clkb_first through the plan's
  mux into the register missed by 8 ps after global routing. The mux at the
  register's input also sat on the half-cycle path from even_capture, which
  missed by 9.5 ps after the clock tree (OpenSTA, slow corner). The shift
  register is 17 b again, with even_capture straight into a flop, and the
  word mux sits in front of the FIFO's and-or gates, a full sampler period
  (128 more cells).
- Third word against a 1 GHz bound. The FIFO memory is read one 1 GHz
  period after its pointer is synchronised, and the path from the third
  word through the place lookup into gate training's registers took 1313 ps
  after placement (OpenSTA, slow corner). The third word is read only after
  its burst, with the sampler clocks still, so the constraints give those
  paths a word period.
- Errors of the first word after idle. The first flow run of the lean logic
  summed the eight DQ's first-word errors straight from the FIFO memory, a
  path of 1.8 ns against the 1 GHz period, and placement left -823 ps. Each
  checker now holds its word's errors, first-word flag and stuck flag in
  flops, and the statistics add them a word clock later.

ZQ
--

The logic calibrates zqpu and then zqpd on the model, whose ZQ parameters come
from two leaf cells at the corner. zq_replica holds one odt_segment on the rzq
pin (phase 0, against the 240 Ohm bench resistor), and an odt_segment copy at
the calibrated pull-up code above a drv_segment on pd_node (phase 1). A pass
gate pair puts the node of the active phase on sense, and a 2 x 100 kOhm
divider with 200 fF gives vref_zq (3.5 uA while en is high). zq_cmp is a
StrongARM latch with a NAND SR latch, transmission gates that exchange its
inputs when swap is high, and a pass-gate output mux that then takes the
complement. The ideal decision is the same for both values of swap, and the
pair's offset changes sign.

.. list-table:: zq_replica ports
   :header-rows: 1

   * - Port
     - Meaning
   * - zqpu0..zqpu5, zqpd0..zqpd5
     - codes, true polarity; both pull-up segments take zqpu
   * - en
     - zq_active, enables the segments of the phase and the divider
   * - phase
     - zq_phase, 0 for the pull-up on rzq, 1 for the pull-down against the copy
   * - rzq
     - pin of the bench resistor and node of the pull-up replica (pu_node)
   * - pd_node
     - node between the pull-up copy and the pull-down replica
   * - sense
     - rzq in phase 0, pd_node in phase 1, to zq_cmp inp
   * - vref_zq
     - VDD/2 reference, to zq_cmp inn
   * - vdd, vss
     - supply

.. list-table:: zq_cmp ports
   :header-rows: 1

   * - Port
     - Meaning
   * - inp, inn
     - sense and vref_zq, each loaded by 100 fF inside the cell
   * - swap
     - zq_swap, exchanges the inputs and inverts the output
   * - clk
     - zq_clk, at most 250 MHz; the decision is taken while clk is high
   * - q
     - with swap low, 1 when inp is above inn; holds through the low phase
   * - dvt (parameter)
     - delvtrand of the side-a input device, default 0

The tables are measured on the segments that zq_replica instantiates, swept
over code at VDD/2, and zq_replica itself is solved at codes 20, 40 and 56 in
both phases. It must match the tables within 0.5 %, and the worst mismatch is
0.17 % (ss_hot). zq_vmid is the divider's output in that run. The comparator's
trip point is bisected with 10 one-cycle runs a swap over +-32 mV, which
resolves 0.25 mV.

We characterise zq_cmp with the specification's 15 mV on the side-a input
device, dvt = -15 mV. In this BSIM-CMG model a negative delvtrand raises the
NMOS threshold, so the swap 0 trip moves to about +15 mV. The swap cancels
the offset to first order, and what is left comes from the node voltage
against code being curved. The two searches move the code by unequal amounts,
so their average can land half a code off. With dvt = -15 mV and ties rounded
down, ff_cold lands on zqpu 31 and zqpd 31 (50.95 Ohm and 62.46 Ohm), and with
+15 mV on 32 and 32 (49.36 Ohm and 60.50 Ohm). Both signs give the same codes
at the other corners and with ties rounded up, so the negative sign is the one
that hurts.

Results below are from a Python reference of the sequencer (six-bit SAR, two
searches with swap, average rounded half up) on the tables, with drv_pod and
odt_pu then measured on the schematic at those codes. They are not from the
logic.

.. list-table:: ZQ with the Python reference sequencer, schematic
   :header-rows: 1

   * - Corner
     - zq_vmid (V)
     - Offset swap 0 / 1 (mV)
     - zqpu, zqpd
     - Driver (Ohm), 0.2 to 0.8 VDD
     - Termination (Ohm), 0.2 to 0.8 VDD
   * - tt
     - 0.3496
     - +15.13 / -15.13
     - 40, 40
     - 48.05 (47.50 to 49.01)
     - 60.00 (59.31 to 61.00)
   * - ss_hot
     - 0.3319
     - +15.38 / -15.13
     - 50, 49
     - 47.73 (46.88 to 49.23)
     - 60.24 (59.04 to 62.01)
   * - ss_cold
     - 0.3321
     - +15.63 / -14.38
     - 46, 46
     - 47.80 (47.15 to 49.00)
     - 59.82 (59.05 to 61.00)
   * - ff_cold
     - 0.3672
     - +15.13 / -15.13
     - 32, 33
     - 47.87 (47.51 to 48.48)
     - 60.50 (60.12 to 61.05)

With ties rounded down the worst case is 50.95 Ohm and 62.46 Ohm at ff_cold
(51.61 Ohm and 63.02 Ohm at the ends of the sweep), still inside the rows. The SAR keeps the last code on the weak side, so a single
search truncates, and the rounding of the average recovers part of it.

- Comparator transients with a maximum step of 10 ps stopped with "timestep
  too small" on clk at the first clock edge, whether the clock came through
  200 Ohm, a kit inverter or 1 kOhm with 2 fF, and with Gear integration.
  At ff_cold 5 ps also stopped. The bisection runs at 2 ps.
- A staircase of 0.5 mV a clock over +-32 mV needs 128 cycles, several CPU
  minutes at a 2 ps step. The trip point is bisected instead, every decision
  one cycle from the precharged operating point. A six-cycle run at tt that
  alternates 1 mV either side of the trip decided correctly every cycle, so a
  decision keeps nothing from the last one, and kickback moved the reference
  node by -0.29 to +0.12 mV.
- The pair's kickback reaches both inputs. With a 2-fin pass gate in front of
  inp and 200 fF on the reference, both trip points moved by +7.5 mV at tt,
  and the swap cannot cancel a shift that follows the input rather than the
  device. A run of zq_replica with zq_cmp (dvt = +15 mV, tt) decided 0 with
  the node 13.2 mV below the reference, where the bare comparator's trip
  was at -15.1 mV. zq_cmp now carries 50 fF to each rail on both inputs,
  which brings the shift under 0.25 mV whatever drives the inputs, and the
  replica's sense switches grew to 4 fins to settle that load within a clock
  phase. The same pair over eight cycles at tt then
  decided correctly 0.5 mV either side of both bisected trips.
- Sweeping codes through zq_replica took 3 minutes at tt. The replica's own
  code inverters pass through their high-gain region on every ramp, which
  cost about 30 Newton iterations a point. The tables now sweep the bare
  segments, and the replica is checked at three codes by one operating point.
- In that check the idle pd_node of the phase 0 replica had nothing but off
  devices on it and sent every point into gmin stepping. Held at VDD/2, the
  off sense switch sat at exactly zero Vds, which tripled the iterations. It
  is held at VDD/4.
- At ss_cold a quarter-code sweep with the bits ramped over two points fell
  back to gmin stepping at every code (50 s). The sweep now runs in eighth
  codes with the bits ramped over six points (3.6 s). The single-segment
  sweep behind the lane's codes had the same cost (40 s, now 3.4 s).
- Clock-tree parasitics. In the flow bench of the sign-off run of commit
  520c977, the final OpenSTA matched no SPEF record of 96 nets of the
  sampler clock trees (442 warnings STA-1650 in 6_report.log). The clock tree
  names those nets after the bus ports (``clkbuf_3_2__f_rx_clk\[5\]`` in
  the SPEF), and they were timed without wire parasitics. OpenSTA on the same
  routed result with the flow's placement estimate of every net's RC in
  place of the SPEF gives +19.0 ps setup at the slow corner and +10.5 ps
  hold at the fast corner, against +20.1 and +13.7 ps on the SPEF, so the
  rows hold. Scalar clock ports per DQ would give names without brackets;
  that has not been tried (README, Open points).
- Latency offsets from the gate search. The first cut of a bit latency for
  each DQ took each DQ's latency from its kept run in the delay search, with
  the gate at UI 0. At ff_cold it wrote offsets of 1 to 3 and every DQ but
  DQ 7 was cut by an end of the line in read training, moved and was scanned
  again (255.6 us of training against 165.3). With the gate at UI 0 a delay
  that moves a preamble edge across the opening changes the search's index
  by two inside one eye (DQ 7 read 11, 9, 11, 9 and 11 across codes 24 to
  116), so the search's index is not the latency. The offsets now come from
  the latencies at the placed gate step, where every DQ sits at its own
  delay, and a run ends only on a failing code or an index step by an odd
  number.
- Code 0 in the gate search. At tt DQ 0 failed at code 0 alone and passed
  from code 4 on at one latency, so its run counted as complete at the
  bottom, while read training found the same eye passing at code 0 on some
  Vref rows and moved the DQ one UI up with a second pass of the delay
  scans. A run now counts as complete only when it starts at code 8 or
  above. After that no DQ moves at any locked corner, and the cases with
  the taps moved by 20 or 40 ps at ff_cold move one DQ each.
- Line level after reset in the model. With every flop started from a
  random value, tx_burst and the driver codes are random until the first
  word clock edge in reset, and the model saw a few edges on DQ 1, 3 and 6
  with one swing scale on the way down and another on the way up. Each edge
  added its own settled step to the line level, so the level of those lines
  stayed at 0.8886 V against the terminated 0.6649 V, gate training saw only
  ones there and read training failed (logic bench, case slow_vref_ss_hot at
  seeds 129 and 131; the bench's own seed 123 passed). A rising edge now
  returns the line by exactly the step of its last fall, because the
  terminated level does not depend on the driver's pull-down, and the case
  passes at both seeds.
- Drift run at code 255. With the drift table carried to code 255 on a
  whole line at tap 4, the model bench at ss_hot stopped: its drift runs
  end at the slowest nominal arrival plus 0.1 ns, but no later than the
  nominal run leaves after its last steady edge (1.45 ns), and the line at
  code 255 arrives later than that at ss_hot, so the +20 C run saw four of
  its five edges (sign-off run of commit 8ffd101). The drift runs now end
  at the slowest nominal arrival plus 0.1 ns. The third whole line also
  cost 2.8 CPU minutes more in each model bench's characterisation (tt,
  701 against 533 CPU seconds). The drift at code 64 lay within 1 % of the
  straight line between codes 0 and 128 at every corner (tt 0.537 against
  0.536 ps/C, ss_cold 1.023 against 1.023), so the table now holds codes 0,
  128 and 255 on two whole lines, as many as before.
- Code 255 at ss_hot. In the sign-off run of commit 5dc2e76 the model bench
  at ss_hot stopped again, now in the nominal strobe run: the whole line at
  code 255 delivers its edges 1.55 ns after their launch there (1.10 ns at
  code 128, 3.5 ps a code), and that run ends 1.45 ns after the fifth edge,
  so its fifth edge fell outside. Training cannot choose a code that high:
  each DQ takes its lowest complete eye, whose centre lies at most one UI
  plus half a window plus 8 codes up the line (about 176 at ff_cold, 91 at
  ss_hot). The top of the table is now code 192, whose edges arrive about
  1.33 ns after launch at ss_hot.
- Icarus and a declaration after use. lyspod_gate_train assigned
  offset_new from offset above offset's declaration. Verilator accepted
  it and Icarus did not elaborate, which the reset bench's unit test
  showed. The assignment now follows the declaration.
- Framing plan for each DQ. Once each DQ formed its own plan from the
  burst's latency and its offset, lyspod_frame's two plans (one for each
  sampler clock that may fire first) were combinational, and synthesis
  folded the deserialiser's choice between them into the plans' adder: the
  path from clkb_first into skip was six gates deep (OpenSTA on the
  synthesised netlist, -37.8 ps at the slow corner) and -20.8 ps after
  routing (flow_setup_slow, sign-off run of commit 5dc2e76). The two plans
  differ only by the order: for an even latency the load is the same and the
  word starts on the other sampler, for an odd one rx_clk first waits one
  edge more. lyspod_frame now gives the one plan for rx_clkb first, the
  deserialiser starts it one edge later when rx_clk fired first on an odd
  latency (one flop, waited, per DQ), and the order sets only started and
  odd_start. The plan is kept as a net, because synthesis otherwise folds the
  plan's adder into the load mux from started (-15.7 ps on the synthesised
  netlist). The synthesised netlist then leaves at least +47 ps on every
  deserialiser path, with 14067 cells and 2372 flip-flops
  (tb_lyspod_deser, 48 bursts over both orders and latencies 0 to 23), and
  the routed logic meets flow_setup_slow at +19.1 ps, with at least +38.4
  ps on the deserialiser's start and framing flops (sign-off run of commit
  2309f54).

Characterisation
----------------

- Sampler threshold from the operating point. A single decision taken from
  the operating point gave thresholds that stepped back and forth by up to
  2 mV, because the latch starts from an arbitrary state with fully settled
  integrating nodes. Every sampler copy now makes two decisions a strobe
  period apart and only the second is read, as in tb_sampler. Code 16 then
  reads -0.2 mV at tt, against 0.2 mV in tb_sampler at its own common mode.
- Flip-flop decks without KLU. The kit flip-flop with its parasitics stalled
  at a 10 fs time step near 10 ps with the default solver. The sampler and
  flip-flop decks run under KLU.
- Stop time off the step grid. A transient whose stop time lay half a step
  off the 1 ps grid ended with "timestep too small" at a 1e-24 s final step.
  Every transient stop is rounded up to whole steps.
- Vref selector sweep. A DC sweep of vref_mux over all 128 codes needed gmin
  stepping at most codes (about 100 iterations a point, over a CPU-minute),
  and the preamplifier's dummy gates on the vref node made the matrix
  singular at every point. The DC run now writes every ladder tap and the
  selector output at twelve codes, without the preamplifier, and the
  selector's error against its tap (0.44 mV at most at tt) is interpolated.
- The delay table never reached the parameter file. The delay bench writes
  its .spiceinit into its run folder, and the characterisation did not
  create that folder, so the step stopped with a missing file. The folder is
  now made before the delay bench runs.
- Transient steps. As in the lane, every characterisation transient is held
  at its maximum step, so its cost follows that step. We ran the tt
  characterisation with every step at 1 ps and again with the transmit decks
  (tx_edges, tx_xtalk and the data drift runs) and the sampler decks at 2 ps
  and the strobe decks at 1.5 ps. Against 1 ps:

  - ser_latency moves by +0.34 ps, tx_pad_delay by +0.50 ps and the data
    delay by +0.4 ps. The edge tables shift by the same 0.4 ps (12 mV at the
    steepest sample of the falling edge), and the crosstalk peaks drop by
    0.8 mV (of 15.9 mV) and 0.2 mV (of 11.3 mV).
  - The strobe taps move by +1.0 ps, strobe_to_gate and gate_latency by
    less than 0.03 ps. The model's strobe thus moves 0.7 ps against its
    data, within the 1 ps we allow the lane's samplers.
  - drift_per_c moves by 0.26 %, drift_per_v by 0.01 % and
    first_pulse_loss by 0.03 ps.
  - With the sampler decks at 2 ps the thresholds moved by up to 0.75 mV
    (trim code 32), half a trim step.

  The sampler and flip-flop decks stay at 1 ps, the transmit decks run at
  2 ps and the strobe decks at 1.5 ps. The delay table runs at the delay
  bench's 2 ps (see Strobe). The whole tt characterisation, with the delay
  table and the ZQ items, now takes 329 CPU-s, against about 470 CPU-s
  before (297 for our own decks, 140 for the delay table, 30 for ZQ).
- Sampler search resolution. The offset calibration moves the threshold in
  trim steps of 1.5 mV at most (tt), and the model needs each code's
  threshold to a small part of a step. The bisection stops at a 0.4 mV
  bracket and takes its middle, so it resolves 0.2 mV, about a seventh of a step.
  That is the resolution the model needs and no round is spent below it, so
  the searches are unchanged. The timing searches resolve 0.25 ps.
- Drift runs. The strobe drift runs rerun the strobe deck to the third
  steady edge, which is the smallest deck that holds the whole strobe path
  at the sampler clock. They used to run 0.75 ns past the last edge, while
  the slowest edge of the nominal run reaches the sampler clock 0.53 ns
  after its launch at tt. They now stop 0.1 ns after that edge, at most
  0.75 ns. The data drift runs stop 80 ps after the rising edge reaches the
  preamplifier output, as before. The strobe deck and the delay bench's deck
  share the gate, spine, line and clock split, but no item is taken from
  both: the strobe deck gives the path from the pads at code 0 and the
  spine taps, and the delay bench the change with code. Merging them would
  put the pads and dqs_rx into the delay bench's circuit, which we left as
  it is.
- Strobe edges read one strobe period off. At ss_cold the strobe run starts
  from zero volts, and the delay line was still settling when the first
  strobe edge arrived, so two power-up transitions at clk were taken as the
  first strobe edges. strobe_delay read 384 ps against 635 ps, and the lane
  at tt with doubled wire loads, trained on such a file, gave 64 errors in
  128 bits. Each node's strobe is now the first run of alternating
  transitions one UI apart after the first pad edge, and the cold start
  waits 1.5 ns for the lines to settle.
- Strobe run too short. With that fix the tt run with doubled wire loads
  showed six clk transitions where seven were expected, because 0.75 ns after
  the last edge is shorter than the path's delay there. The run now lasts
  1.2 ns after the last edge.
- Stale reference current. The decks still fed rx_bias with the first cut's
  20 uA, so the characterised preamplifier had a DC gain of 1.34 and an output
  common mode of 0.63 V against 2.29 and 0.53 V in the lane. The decks now
  take the lane's reference current.
- Odd sampler's edge. The fall table was taken at clk's falling edge, so the
  complement phase of clk_split, which clocks the odd sampler, was not in the
  model. It is now taken at clkb's rising edge.
- Vref wake-up at ss_cold. A 20 ps enable ramp on the ladder's 512-fin switch
  stopped the run at tap127 (timestep too small), and at ss_hot the preamplifier
  outputs were still moving 3 ns after rx_en. The enable now reaches the
  ladder through 1 kOhm into 100 fF, and the wake-up run lasts 7 ns.

- Drift taken at delay code 0. The strobe drift runs set the line to code 0,
  while the trained codes are 39 to 123, so the switched part of the line
  never drifted in the model. The strobe runs now carry two more whole lines
  with their clock splits and samplers on spine taps 5 and 6 at codes 64 and
  128, which load their taps as the two-cell stubs do, and the model
  interpolates the drift per C and per V over code. At ss_cold the drift
  per C rises from 0.78 ps at code 0 to 1.24 ps at code 128.
- Data drift from the serialiser. The data path's drift was timed from the
  serialiser's launch, while the model ties the DRAM strobe to the transmit
  pad. Both paths are now timed from their transmit pads, and the data
  path's drift falls to under 0.05 ps for 20 C.

Offset
------

- delvtrand sign. In the BSIM-CMG model a positive delvtrand lowers the NMOS
  threshold. A 4-fin nmos_lvt with 0.35 V on gate and drain carries 24.0 uA,
  28.7 uA with +15 mV and 19.6 uA with -15 mV (tt). So +15 mV on the
  preamplifier's Ninp acts as the pad 15 mV higher (pre_offset +15.0 mV at
  every corner), and +15 mV on a sampler's Ninp lowers its threshold by
  14.6 to 15.4 mV.
- Eye centre through the DC transfer. The first offset bench referred the
  lowest one and the highest zero at the sampler input to the pad through
  the inverse of the model's DC transfer. The ones sit near 222 mV there,
  where the preamplifier has about a quarter of its small-signal gain, so
  the ISI on the ones disappeared and the centre came out at the pad's
  mid-level (537 mV at tt). Every sign combination then read 22 to 23 mV of
  residual, and the model's own threshold agreed with the transistors to
  1 mV. The bench now scans the eye in the model. A pad shift is added to
  the preamplifier input of every DQ, and the two shifts at which a
  sampler's eye closes give its centre (512.5 to 513.9 mV at tt).
- Sampler loads in the DC sweeps. With two samplers on every front end and
  their clock low, the floating tails made the zero-crossing sweep of nine
  front ends take 24 CPU seconds against 3.7 without them, with gmin
  stepping in mid-sweep. The DC decks leave the samplers out. They load the
  outputs only through their trim networks, which draw the same current
  from both sides.
- One sampler decision. To save time the offset searches read the decision
  taken straight from the operating point, which is the failure noted under
  Characterisation. At ff_cold the nominal sampler read about +7 mV at trim
  zero against -0.2 mV in the corner file, at ss_hot and ss_cold the
  searches at the trained trims failed, and at tt the threshold at trim 93
  read 34.5 mV against 30.7 mV from the second decision. The searches now
  read the second of two decisions.
- Threshold in the last step of a bracket. A threshold within one
  resolution of the end of a search's first bracket made the verify round of
  the fallback read that end on the bracket's side, and the search failed
  (tt, odd sampler of combination npn). The search now keeps its
  last bracket in that case.
- Search cost. The first searches ran 17 sampler copies over +-30 mV to
  0.4 mV, eight decks of 12.8 CPU seconds at tt. Copies with the same
  delvtrand, trim and common mode now share one search, the first bracket
  is +-6 mV about the pair's own shift or about the model's threshold at the
  trained trim, and the searches stop at 0.8 mV (0.17 mV at the pad).
- Mismatch bracket. With every device mismatched, 16 of 49 trim-zero
  searches fell outside +-6 mV about the pair's own shift, because the
  latch, load and trim devices add several mV, and their fallback needed
  more than 14 rounds. The mismatch run starts at +-20 mV.

- Offset benches on committed parameters. The model trained on the
  committed parameter file of the corner, which need not come from the cells
  of the run. Both offset benches now characterise the corner in the same
  sign-off run, without the drift runs. That cost about 5.5 CPU-minutes more
  a corner until the decks were shared with the lane's (section Sign-off
  cost).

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
- The DRAM strobe on the wrong grid. With the strobe source's edges on the
  data's nominal launch instants, the static preamble reached the gate about
  four UI ahead of gate bit 0 of the announcement word, because the data
  leaves the transmitter pad some 550 ps later. No gate_open code reached it.
  The DRAM sends its strobe edge-aligned with its DQ at its pins, so the
  source now leads by tx_pad_delay in the model and in the lane, and the lane's
  bench aggressors switch on the same grid.
- ZQ comparator sign. The comparator's measured offset is the input at which
  it trips with swap low, and the model added it with the opposite sign. The
  averaged codes were the same, but the two searches were not. The model now
  trips at node - reference = offset with swap low.
- ZQ bench. The whole model reads every parameter of a corner, while the zq
  bench characterises only the ZQ cells. tb_zq runs the logic's ZQ sequencer
  against the model's replica and comparator alone, from a file that holds the
  ZQ items, and builds in about 25 CPU seconds.
- Read training at the ends of the line. The read_first and read_last cases
  moved the strobe so that the earliest or latest DQ centre landed on delay
  code 24 or 231. On the characterised tt parameters the widest window is 57
  codes, so a centre at 24 puts the window's lower edge below code 0, which the
  training rightly rejects as incomplete, and the end DQ set train_fail. The
  cases now read the trained windows and place the end centre half the widest
  window plus six codes from the end (34 and 221 at tt).
- Lane at ss_cold with doubled wire loads. The lane transient there had not
  finished after 60 minutes, against about 20 CPU minutes at tt. Over its
  first 0.7 ns it accepted about as many steps as at wirescale 1 (581
  against 496) for three times the CPU, and at 1.6 ns ngspice took steps of
  10 to 40 fs through a serialiser clock edge. Setting the wire loads of single blocks back to
  wirescale 1 found the cause in dly_cell and dly_cellp, whose off switches
  leave the capacitor plates held by leakage alone (about 1e-20 A at -40 C).
  The lane deck now sets rshunt=1e12, a 1 TOhm path from every node to
  ground, whose time constant with these plates is milliseconds. The first
  0.7 ns of that run went from 116 to 21 CPU seconds.
- Characterisation shared between benches. For a while the first of the
  lane and model benches to reach a corner ran the characterisation and the
  other copied its parameter file from a store in the run folder. A bench
  must stand on its own runs, so the store is gone and each bench
  characterises its own corner again. That costs about 8 CPU minutes a
  corner, which the cuts below partly pay back.
- Strobe runs from zero volts. The strobe decks tried three solver settings
  for their operating point before starting from zero volts. At ss_cold,
  ff_cold and ss_hot with doubled wire loads every setting failed, and at tt
  and ss_hot the third one converged, so each corner spent 30 to 50 CPU
  seconds on failed attempts. The strobe runs now always start from zero
  volts with the first edge at 1.5 ns, which every corner had already used.
- Drift runs in the lane. The lane trains and renders its eye with no drift
  applied, so its characterisation leaves out the four drift runs (60 to 190
  CPU seconds a corner). The model reads drift_per_c and drift_per_v only
  when a drift is applied and stops with a missing key if they are absent
  then. The model bench still characterises them at every corner.
- Circuit fault on a model row. The first planted slip (clkb's wire load in
  clk_split typed 15 fF) was caught by sampling_margin, but that row reruns the
  model bench with its whole characterisation at ss_hot and ss_cold, about 21
  CPU minutes of every sign-off. The slip now sits in the ZQ reference divider
  of zq_replica. With its bottom leg typed 120 kOhm (or 115 kOhm) the
  pull-up search at ss_hot, shifted a further 19 Ohm by the comparator's
  15 mV offset, asked for less than the 191 Ohm of code 63, so the logic set
  zq_fail and the bench gave no value there, which the sign-off counts as an
  error rather than a catch. The top leg typed 115 kOhm moves zq_vmid to
  0.465 VDD, the logic calibrates on the model to a termination of 69 to 71
  Ohm with every code inside its range, and odt_impedance of the zq bench
  catches it at every corner in about 2 CPU minutes. odt_impedance is a
  transistor row, though, not one of the model's, so that slip is gone: the
  pull-up of dqs_gate's output inverter typed with 1 fin in place of 4 moves
  the characterised clkb edge 25 to 30 ps against clk, and row
  margin_after_drift catches it at ss_cold (0.093 UI) with one model rerun,
  about 11 CPU minutes.
- Vref start value. The lane took its Vref start value from a 600 ns
  transient of the ladder and selector (65 CPU seconds at tt). The operating
  point of the same deck gives 0.5147256 V at code 71 at tt, the level the
  transient settles to, in under a second. The transient stays as the
  fallback where the operating point does not converge.
- Gate close in the lane bench. The lane placed its gate close at the opening
  plus 16 BL + 30 UI, where lyspod_burst closes at 16 BL + 28. The two extra
  UI counted the middle of the static postamble a second time, since the
  opening already sits in the middle of the static preamble. The lane's run
  ends before either close, so no figure moved. It now uses 16 BL + 28.
- Preamplifier fit on a peaking response. The unit test with a zero at 4 GHz
  below poles at 5 and 15 GHz failed on this machine. Its -3 dB frequency is
  22 GHz, every start put the poles near it, and the two-pole fit stopped in
  a local minimum (9.6 % peak error), so a three-pole fit with a spurious pole
  at 1e25 rad/s won. A fourth start places the zero and the poles well below
  the -3 dB frequency, and errors below 1e-4 of the peak now count as equal.
  Refitting the preamplifier AC runs of tt, ss_hot, ss_cold and tt with
  doubled wire loads gave the same zero, poles and delay, except the
  imaginary part of the double real pole at ss_hot (1.8e5 rad/s before,
  0.03 rad/s now). That part also differs between two runs of the same
  corner (ss_cold: 1.1e5 and 1.8e6 rad/s) and has no effect on the model.

Sign-off cost
-------------

- Repeated characterisations. The lane, model and offset benches each
  characterised their corner with the same decks, the offset_mc bench did so
  again at tt, the delay bench reran the characterisation's strobe delay deck
  at each corner, the zq bench its replica and comparator decks, and every
  bench that trains built the same Verilator testbench. The sign-off run of
  2309f54 took 422.9 CPU-minutes on this 8-core machine. Each ngspice run and
  each build is now kept for the rest of the sign-off run under a key of all
  that it reads (``lyspod/simcache.py``), and the delay and zq benches list
  the lane's cells so that their decks read the same netlist. The model bench
  runs the drift decks and the drifted idle exits only at ss_hot and
  ss_cold, where its drift rows are held. In the run of 849b297 the model
  benches took 17.6 CPU-minutes against 49.2, offset and offset_mc 15.1
  against 44.5, and the delay bench 2.0. Every figure of the lane, offset,
  zq, delay, logic and model benches at ss_hot and ss_cold came out as in
  the run of 2309f54. At tt and ff_cold the model's characterisation no
  longer carries the drift lines on the spine, and the margins moved by at
  most 0.0001 UI.
- Pin access of abutted cells. Global routing spent 11.5 CPU-minutes
  working out pin access, because each cell's access points are checked
  against its neighbours' pins. One site of padding on each side of every
  cell took that to 0.65 minutes and detailed routing from 112.8 to 102.3,
  with the slack still met (+20.0 ps setup at the slow corner, +13.6 ps hold
  at the fast one). Detailed routing itself changed little: its first pass
  still leaves about 3500 violations, nearly all of them M2 end-of-line
  keep-outs at the cells' pins.
- Parallel segments. drv_pod held five and each odt_pu four copies of
  their segment, all on the same nets, so the lane deck evaluated 188
  devices that repeat others exactly. A segment now takes ``segs`` and puts
  ``m={segs}`` on every element, because ngspice passes an instance's ``m``
  to resistors and capacitors but not to OSDI devices (a subcircuit called
  with m=5 gave a third of the driver's current). tb_drv and tb_odt printed
  the same figures at tt, and the tt lane's figures moved by at most one unit
  of the last printed digit.
- Vref selector. The seven-level tree had 522 devices, a third of the lane
  deck, all static while the lane runs. The selector is now two levels of
  transmission gates on one-hot selects: tap 16g + f reaches group g through
  an 8-fin gate on fine f, and group g reaches vref through a 16-fin gate on
  coarse g, 320 devices with the select complements. lyspod_top decodes the
  code (``lyspod_vref_select``, 343 more cells in synthesis). Two gates in
  series settle faster than seven: tb_vref gives 5.0, 7.9, 8.2 and 3.0 ns
  at tt, ss_hot, ss_cold and ff_cold (11.1 and 18.1 ns at tt and ss_hot for
  the tree), the largest tap error at ss_hot fell from 1.26 to 0.75 mV and
  the smallest step there rose from 2.35 to 3.02 mV (the new selector with
  Gear integration, see the next note, which alone moves the tt tap error
  from 0.20 to 0.15 mV). The kickback wander is
  unchanged (3.49 mV at tt, 4.55 mV at ff_cold). Eight selectors on one
  ladder settle with 14.2 ns at tt against 20.2 (tb_vref_slice).
- Select edges in the benches. The benches that step a code take the
  selects from ``benches/vref_decode.sp``. With ideal select edges, three
  selects switching together stopped tb_vref at tt (timestep too small), so
  each select reaches its port through 1 kOhm into 20 fF. tb_vref then still
  stopped during the PRBS stretch, where the pad edges that the front end
  couples into vref rang on the ladder's taps (13.2 Ohm and a few fF apart),
  which two gates no longer hold off. It runs with Gear integration, which
  gave the tree's wander at tt again (3.49 against 3.50 mV).
- Lane deck cost. With both changes the lane deck holds 1133 devices against
  1523. Its first 3 ns took 95.2 s against 121.6 s for the deck of 849b297,
  both run side by side on this machine beside six other busy processes.
  The same old deck took 86.5 s with the machine nearly idle, so the CPU time
  of one run rises by about 40 % when every core is busy, which is how a
  sign-off run loads it.
- Router threads. The detailed routing of 849b297's global route, rerun
  with two threads beside other work, took 83.4 CPU-minutes (27.2, 32.9,
  16.1 and 7.2 in its four passes) against 100.9 with four threads in the
  sign-off run, with the same violations after every pass. In the sign-off
  run of b8ef0cd, whose lane benches had ended before it routed, four
  threads took 80.5 for 278 more cells, so the load beside the router
  weighs at least as much as its thread count.
- What is left. The whole ``.ci/run`` of b8ef0cd took 263.0 CPU-minutes and
  63.9 minutes, against 330.3 for 849b297, and about 200 is what two cores
  can carry within CI's 120 minutes on a machine of this speed. The lane's
  transistor decks take 71.9 (98.1 before), its characterisations 25.3
  (34.1) and the flow 97.2 (120.8), its detailed routing 80.5 with 3282,
  281, 144, 1 and 0 violations after its passes (README, Open points).
