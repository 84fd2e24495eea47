tb_vref: Vref ladder and one selector loaded by the receiver front end

.include $ROOT/spice/rx_front.sp
.include $ROOT/benches/vref_decode.sp

* SAMPLER STAND-IN
* Input side of one StrongARM held in reset (clock low), as in tb_preamp_tran.
.subckt sampler_standin inp inn vdd vss
Ninp xp inp tail vss nmos_lvt l=20n nfin=4
Ninn xn inn tail vss nmos_lvt l=20n nfin=4
Ntail tail vss vss vss nmos_lvt l=20n nfin=4
Nresetp xp vss vdd vdd pmos_lvt l=20n nfin=2
Nresetn xn vss vdd vdd pmos_lvt l=20n nfin=2
Cwire_xp xp vss {0.15f*wirescale}
Cwire_xn xn vss {0.15f*wirescale}
Cwire_tail tail vss {0.15f*wirescale}
.ends sampler_standin

* SUPPLIES
* No supply net is called vdd. ngspice substitutes a .param value for a node name that
* matches it beyond about the hundredth node of an instance line, and vdd is a .param here.
Vladder vddl 0 {vdd}
Vsel vdds 0 {vdd}
Vfront vddf 0 {vdd}
Vss vss 0 0
Vcal cal 0 0

* LADDER AND RECEIVER ENABLE
* Both come up together at 2 ns from idle, with the ladder's taps and vref at VDD.
* The ladder's enable comes through 1 kOhm into 100 fF, as from a small driver. With a
* 20 ps ramp the ss_cold transient stops as the ladder starts to draw current, and the
* front ends stop with the slow edge, so they take the ramp itself.
Ven enable 0 dc {vdd} pwl(0 0 2n 0 2.02n {vdd})
Ren enable en 1k
Cen en 0 100f

* CODES
* From code 79 (0.77 VDD) at wake-up, steps of 8 codes around 42, 64, 96 and 117
* (0.60 to 0.95 VDD) come every 200 ns with the pads high.
* The pads toggle from 2900 ns, and the code steps 79 to 95 at 3027 ns and back at
* 3122.25 ns, eight and fourteen PRBS7 periods into the data.
Vstep0 step0 0 dc 0 pwl(0 {vdd} 300n {vdd} 300.02n 0 2100n 0 2100.02n {vdd})
Vstep1 step1 0 dc 0 pwl(0 {vdd} 900n {vdd} 900.02n 0 2700n 0 2700.02n {vdd})
Vstep2 step2 0 dc 0 pwl(0 {vdd} 300n {vdd} 300.02n 0 2100n 0 2100.02n {vdd})
Vstep3 step3 0 dc 0 pwl(0 {vdd} 500n {vdd} 500.02n 0 700n 0 700.02n {vdd} 900n {vdd} 900.02n 0
+ 1100n 0 1100.02n {vdd} 1300n {vdd} 1300.02n 0 1700n 0 1700.02n {vdd} 1900n {vdd} 1900.02n 0
+ 2300n 0 2300.02n {vdd} 2500n {vdd} 2500.02n 0 2700n 0 2700.02n {vdd})
Vstep4 step4 0 dc 0 pwl(0 0 500n 0 500.02n {vdd} 700n {vdd} 700.02n 0 2100n 0 2100.02n {vdd}
+ 2300n {vdd} 2300.02n 0 2500n 0 2500.02n {vdd} 2700n {vdd} 2700.02n 0 3027n 0 3027.02n {vdd}
+ 3122.25n {vdd} 3122.27n 0)
Vstep5 step5 0 dc 0 pwl(0 0 300n 0 300.02n {vdd} 900n {vdd} 900.02n 0 1500n 0 1500.02n {vdd}
+ 2700n {vdd} 2700.02n 0)
Vstep6 step6 0 dc 0 pwl(0 {vdd} 300n {vdd} 300.02n 0 900n 0 900.02n {vdd})

* The tap sweep runs the codes up from 0, one every 20 ns, with mode at 0.
Vstair0 stair0 0 pulse(0 {vdd} 20n 20p 20p 19.98n 40n)
Vstair1 stair1 0 pulse(0 {vdd} 40n 20p 20p 39.98n 80n)
Vstair2 stair2 0 pulse(0 {vdd} 80n 20p 20p 79.98n 160n)
Vstair3 stair3 0 pulse(0 {vdd} 160n 20p 20p 159.98n 320n)
Vstair4 stair4 0 pulse(0 {vdd} 320n 20p 20p 319.98n 640n)
Vstair5 stair5 0 pulse(0 {vdd} 640n 20p 20p 639.98n 1280n)
Vstair6 stair6 0 pulse(0 {vdd} 1280n 20p 20p 1279.98n 2560n)
Vmode mode 0 1
Bcode0 code0 0 V = v(mode)*v(step0) + (1 - v(mode))*v(stair0)
Bcode1 code1 0 V = v(mode)*v(step1) + (1 - v(mode))*v(stair1)
Bcode2 code2 0 V = v(mode)*v(step2) + (1 - v(mode))*v(stair2)
Bcode3 code3 0 V = v(mode)*v(step3) + (1 - v(mode))*v(stair3)
Bcode4 code4 0 V = v(mode)*v(step4) + (1 - v(mode))*v(stair4)
Bcode5 code5 0 V = v(mode)*v(step5) + (1 - v(mode))*v(stair5)
Bcode6 code6 0 V = v(mode)*v(step6) + (1 - v(mode))*v(stair6)

* POD PADS
* A 48 Ohm pull-down against the 60 Ohm termination (low at 48/108 VDD, 389 mV of
* swing at tt) into 0.88 pF of line and pads, as in tb_preamp_tran. pulldown is high
* for a 0 bit, PRBS7 from an all-ones seed repeated every 127 bits from 2900 ns.
Vpulldown pulldown 0 pwl(0 0 2899.98n 0 2900n 1 2900.02n 0 2900.875n 0 2900.895n 1 2901.625n 1
+ 2901.645n 0 2901.75n 0 2901.77n 1 2902.375n 1 2902.395n 0 2902.625n 0 2902.645n 1 2903.125n 1
+ 2903.145n 0 2903.25n 0 2903.27n 1 2903.375n 1 2903.395n 0 2903.5n 0 2903.52n 1 2903.875n 1
+ 2903.895n 0 2904.375n 0 2904.395n 1 2904.625n 1 2904.645n 0 2904.75n 0 2904.77n 1 2905.125n 1
+ 2905.145n 0 2905.25n 0 2905.27n 1 2905.375n 1 2905.395n 0 2905.625n 0 2905.645n 1 2905.875n 1
+ 2905.895n 0 2906.25n 0 2906.27n 1 2906.375n 1 2906.395n 0 2906.5n 0 2906.52n 1 2906.625n 1
+ 2906.645n 0 2906.75n 0 2906.77n 1 2907n 1 2907.02n 0 2907.625n 0 2907.645n 1 2907.75n 1
+ 2907.77n 0 2907.875n 0 2907.895n 1 2908.375n 1 2908.395n 0 2908.75n 0 2908.77n 1 2909.125n 1
+ 2909.145n 0 2909.25n 0 2909.27n 1 2909.5n 1 2909.52n 0 2909.625n 0 2909.645n 1 2909.875n 1
+ 2909.895n 0 2910.125n 0 2910.145n 1 2910.25n 1 2910.27n 0 2910.5n 0 2910.52n 1 2910.625n 1
+ 2910.645n 0 2910.75n 0 2910.77n 1 2910.875n 1 2910.895n 0 2911.125n 0 2911.145n 1 2911.25n 1
+ 2911.27n 0 2911.75n 0 2911.77n 1 2911.875n 1 2911.895n 0 2912.125n 0 2912.145n 1 2912.5n 1
+ 2912.52n 0 2912.75n 0 2912.77n 1 2912.875n 1 2912.895n 0 2913n 0 2913.02n 1 2913.25n 1
+ 2913.27n 0 2913.375n 0 2913.395n 1 2913.5n 1 2913.52n 0 2913.875n 0 2913.895n 1 2914n 1
+ 2914.02n 0 2914.375n 0 2914.395n 1 2914.625n 1 2914.645n 0 2914.875n 0 2914.895n 1
+ 2915.125n 1 2915.145n 0 2915.25n 0 2915.27n 1 2915.375n 1 2915.395n 0 2915.5n 0 2915.52n 1
+ 2915.625n 1 2915.645n 0 2915.75n 0 2915.77n 1 2915.875n 1 r=2900n)

* LADDER
Xladder en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44
+ tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59
+ tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74
+ tap75 tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89
+ tap90 tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103
+ tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116
+ tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 vddl vss
+ vref_ladder


* SELECTOR AND FRONT END
Xdecode code0 code1 code2 code3 code4 code5 code6 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 coarse3
+ coarse4 coarse5 coarse6 coarse7 vss vref_decode
Xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90
+ tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104
+ tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117
+ tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1
+ coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 vref vdds vss vref_mux
Rterm vddf pad 60
Cline pad 0 0.88p
Bdriver pad 0 I = v(pad)*v(pulldown)/48
Iref vddf iref 50u
Xfront pad vref cal enable iref outp outn vddf vss rx_front
Xsampler1 outp outn vddf vss sampler_standin
Xsampler2 outp outn vddf vss sampler_standin

* Gear integration, because with trapezoidal steps the pad edges that the front end couples
* into vref rang on the ladder's taps, which are 13.2 Ohm and a few fF apart, and the run
* stopped at tt (timestep too small).
.options klu rshunt=1e12 method=gear

.control
let vh = @vfront[dc]
let lsb = 0.6*vh/127
let half = lsb/2

* TAP ACCURACY
* The sweep runs with Cdec at 1 fF, so vref settles within a few ns of each code. The
* pads are high, which is the worst case for the preamplifier's calibration ties
* leaking into vref.
let cdec = @c.xmux.cdec[capacitance]
alter @c.xmux.cdec[capacitance] = 1f
alter vmode dc = 0
tran 0.5n 2560n
let worst = 0
let min_step = 1
let max_step = 0
let previous = 0
let c = 0
while c lt 128
  let tsample = (c + 1)*20e-9 - 1e-9
  meas tran tap find v(vref) at=$&tsample
  let err = abs(tap - vh*(0.4 + 0.6*c/127))
  if err gt worst
    let worst = err
  end
  if c gt 0
    let step = tap - previous
    if step lt min_step
      let min_step = step
    end
    if step gt max_step
      let max_step = step
    end
  end
  let previous = tap
  let c = c + 1
end
let tap_error_max_mv = 1000*worst
let tap_error_max_lsb = worst/lsb
let step_min_mv = 1000*min_step
let step_max_mv = 1000*max_step
let lsb_mv = 1000*lsb
echo "lsb_mv = $&lsb_mv"
echo "tap_error_max_mv = $&tap_error_max_mv"
echo "tap_error_max_lsb = $&tap_error_max_lsb"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
alter @c.xmux.cdec[capacitance] = cdec
alter vmode dc = 1

tran 1n 3217.5n

* STATIC CURRENTS
* At code 79 with the pads high, before the data.
meas tran ladder_i avg i(vladder) from=280n to=300n
meas tran selector_i avg i(vsel) from=280n to=300n
let ladder_ua = -1e6*ladder_i
let selector_na = -1e9*selector_i
echo "ladder_ua = $&ladder_ua"
echo "selector_na = $&selector_na"

* WAKE-UP
meas tran wake_final avg v(vref) from=280n to=300n
let wake_top = wake_final + half
let wake_bottom = wake_final - half
meas tran wake_cross when v(vref)=$&wake_top fall=last from=2n to=300n
meas tran wake_low min v(vref) from=$&wake_cross to=300n
let vref_wake_ns = (wake_cross - 2.01e-9)*1e9
let wake_undershoot_mv = 1000*(wake_final - wake_low)
echo "vref_wake_ns = $&vref_wake_ns"
echo "wake_undershoot_mv = $&wake_undershoot_mv"

* SETTLING AFTER A CODE STEP
* tau is the area between vref and its final value over the step, which a first-order
* step gives exactly. Averages and areas span whole PRBS7 periods while the pads toggle,
* so the wander does not enter.
compose starts values 300n 500n 700n 900n 1100n 1300n 1500n 1700n 1900n 2100n 2300n 2500n 2700n 3027n 3122.25n
compose spans values 200n 200n 200n 200n 200n 200n 200n 200n 200n 200n 200n 200n 200n 95.25n 95.25n
compose means values 20n 20n 20n 20n 20n 20n 20n 20n 20n 20n 20n 20n 20n 31.75n 31.75n
let tau_up = 0
let tau_down = 0
let n = 0
while n lt length(starts)
  let t0 = starts[$&n]
  let span = spans[$&n]
  let t1 = t0 + span
  let before = t0 - means[$&n]
  let after = t1 - means[$&n]
  meas tran v0 avg v(vref) from=$&before to=$&t0
  meas tran vf avg v(vref) from=$&after to=$&t1
  meas tran area integ v(vref) from=$&t0 to=$&t1
  let tau = (vf*span - area)/(vf - v0)
  let tau_ns = tau*1e9
  let start_ns = t0*1e9
  let from_mv = v0*1000
  let to_mv = vf*1000
  echo "step at $&start_ns ns from $&from_mv mV to $&to_mv mV: tau $&tau_ns ns"
  if vf gt v0
    if tau gt tau_up
      let tau_up = tau
    end
  else
    if tau gt tau_down
      let tau_down = tau
    end
  end
  let n = n + 1
end
let vref_tau_up_ns = tau_up*1e9
let vref_tau_down_ns = tau_down*1e9
echo "vref_tau_up_ns = $&vref_tau_up_ns"
echo "vref_tau_down_ns = $&vref_tau_down_ns"

* KICKBACK WANDER
* Two PRBS7 periods at code 79, starting six periods into the data, against the
* level with the pads high just before the data.
meas tran idle_level avg v(vref) from=2880n to=2900n
meas tran data_level avg v(vref) from=2995.25n to=3027n
meas tran data_max max v(vref) from=2995.25n to=3027n
meas tran data_min min v(vref) from=2995.25n to=3027n
let wander_mv = 1000*(data_max - data_min)
let kickback_shift_mv = 1000*(data_level - idle_level)
echo "wander_mv = $&wander_mv"
echo "kickback_shift_mv = $&kickback_shift_mv"
.endc
.end
