tb_vref_slice: eight Vref selectors on one ladder, waking and stepping together

.include $ROOT/spice/rx_front.sp
.include $ROOT/benches/vref_decode.sp

* SAMPLER STAND-IN
* Input side of one StrongARM held in reset with its clock low, as in tb_preamp_tran.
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
* Both come up together at 2 ns from idle, with the ladder's taps and every vref at VDD.
* The ladder's enable comes through 1 kOhm into 100 fF, as from a small driver. With a
* 20 ps ramp the ss_cold transient stops as the ladder starts to draw current, and the
* front ends stop with the slow edge, so they take the ramp itself.
Ven enable 0 pwl(0 0 2n 0 2.02n {vdd})
Ren enable en 1k
Cen en 0 100f

* CODES
* Every DQ follows one code, which is the heaviest load on a ladder tap. From code 79
* (0.77 VDD) at wake-up, steps of 8 codes around 42, 64, 96 and 117 (0.60 to 0.95 VDD)
* come every 200 ns. The pads stay high.
Vcode0 code0 0 pwl(0 {vdd} 300n {vdd} 300.02n 0 2100n 0 2100.02n {vdd})
Vcode1 code1 0 pwl(0 {vdd} 900n {vdd} 900.02n 0 2700n 0 2700.02n {vdd})
Vcode2 code2 0 pwl(0 {vdd} 300n {vdd} 300.02n 0 2100n 0 2100.02n {vdd})
Vcode3 code3 0 pwl(0 {vdd} 500n {vdd} 500.02n 0 700n 0 700.02n {vdd} 900n {vdd} 900.02n 0
+ 1100n 0 1100.02n {vdd} 1300n {vdd} 1300.02n 0 1700n 0 1700.02n {vdd} 1900n {vdd} 1900.02n 0
+ 2300n 0 2300.02n {vdd} 2500n {vdd} 2500.02n 0 2700n 0 2700.02n {vdd})
Vcode4 code4 0 pwl(0 0 500n 0 500.02n {vdd} 700n {vdd} 700.02n 0 2100n 0 2100.02n {vdd}
+ 2300n {vdd} 2300.02n 0 2500n 0 2500.02n {vdd} 2700n {vdd} 2700.02n 0)
Vcode5 code5 0 pwl(0 0 300n 0 300.02n {vdd} 900n {vdd} 900.02n 0 1500n 0 1500.02n {vdd}
+ 2700n {vdd} 2700.02n 0)
Vcode6 code6 0 pwl(0 {vdd} 300n {vdd} 300.02n 0 900n 0 900.02n {vdd})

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

* DQ0
Xdecode code0 code1 code2 code3 code4 code5 code6 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 coarse3
+ coarse4 coarse5 coarse6 coarse7 vss vref_decode
Xmux0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90
+ tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104
+ tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117
+ tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1
+ coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 vref0 vdds vss vref_mux
Rterm0 vddf pad0 60
Cline0 pad0 0 0.88p
Iref0 vddf iref0 50u
Xfront0 pad0 vref0 cal enable iref0 outp0 outn0 vddf vss rx_front
Xsampler0a outp0 outn0 vddf vss sampler_standin
Xsampler0b outp0 outn0 vddf vss sampler_standin

* DQ1
Xmux1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90
+ tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104
+ tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117
+ tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1
+ coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 vref1 vdds vss vref_mux
Rterm1 vddf pad1 60
Cline1 pad1 0 0.88p
Iref1 vddf iref1 50u
Xfront1 pad1 vref1 cal enable iref1 outp1 outn1 vddf vss rx_front
Xsampler1a outp1 outn1 vddf vss sampler_standin
Xsampler1b outp1 outn1 vddf vss sampler_standin

* DQ2
Xmux2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90
+ tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104
+ tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117
+ tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1
+ coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 vref2 vdds vss vref_mux
Rterm2 vddf pad2 60
Cline2 pad2 0 0.88p
Iref2 vddf iref2 50u
Xfront2 pad2 vref2 cal enable iref2 outp2 outn2 vddf vss rx_front
Xsampler2a outp2 outn2 vddf vss sampler_standin
Xsampler2b outp2 outn2 vddf vss sampler_standin

* DQ3
Xmux3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90
+ tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104
+ tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117
+ tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1
+ coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 vref3 vdds vss vref_mux
Rterm3 vddf pad3 60
Cline3 pad3 0 0.88p
Iref3 vddf iref3 50u
Xfront3 pad3 vref3 cal enable iref3 outp3 outn3 vddf vss rx_front
Xsampler3a outp3 outn3 vddf vss sampler_standin
Xsampler3b outp3 outn3 vddf vss sampler_standin

* DQ4
Xmux4 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90
+ tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104
+ tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117
+ tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1
+ coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 vref4 vdds vss vref_mux
Rterm4 vddf pad4 60
Cline4 pad4 0 0.88p
Iref4 vddf iref4 50u
Xfront4 pad4 vref4 cal enable iref4 outp4 outn4 vddf vss rx_front
Xsampler4a outp4 outn4 vddf vss sampler_standin
Xsampler4b outp4 outn4 vddf vss sampler_standin

* DQ5
Xmux5 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90
+ tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104
+ tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117
+ tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1
+ coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 vref5 vdds vss vref_mux
Rterm5 vddf pad5 60
Cline5 pad5 0 0.88p
Iref5 vddf iref5 50u
Xfront5 pad5 vref5 cal enable iref5 outp5 outn5 vddf vss rx_front
Xsampler5a outp5 outn5 vddf vss sampler_standin
Xsampler5b outp5 outn5 vddf vss sampler_standin

* DQ6
Xmux6 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90
+ tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104
+ tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117
+ tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1
+ coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 vref6 vdds vss vref_mux
Rterm6 vddf pad6 60
Cline6 pad6 0 0.88p
Iref6 vddf iref6 50u
Xfront6 pad6 vref6 cal enable iref6 outp6 outn6 vddf vss rx_front
Xsampler6a outp6 outn6 vddf vss sampler_standin
Xsampler6b outp6 outn6 vddf vss sampler_standin

* DQ7
Xmux7 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90
+ tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104
+ tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117
+ tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1
+ coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 vref7 vdds vss vref_mux
Rterm7 vddf pad7 60
Cline7 pad7 0 0.88p
Iref7 vddf iref7 50u
Xfront7 pad7 vref7 cal enable iref7 outp7 outn7 vddf vss rx_front
Xsampler7a outp7 outn7 vddf vss sampler_standin
Xsampler7b outp7 outn7 vddf vss sampler_standin

.options klu rshunt=1e12

.control
let vh = @vfront[dc]
let half = 0.3*vh/127
tran 1n 2900n

* STATIC CURRENTS
* At code 79, per slice for the ladder and per DQ for a selector.
meas tran ladder_i avg i(vladder) from=280n to=300n
meas tran selector_i avg i(vsel) from=280n to=300n
let ladder_ua = -1e6*ladder_i
let selector_na = -1e9*selector_i/8
echo "ladder_ua = $&ladder_ua"
echo "selector_na = $&selector_na"

* WAKE-UP
meas tran wake_final avg v(vref0) from=280n to=300n
let wake_top = wake_final + half
meas tran wake_cross when v(vref0)=$&wake_top fall=last from=2n to=300n
meas tran wake_low min v(vref0) from=$&wake_cross to=300n
let vref_wake_ns = (wake_cross - 2.01e-9)*1e9
let wake_undershoot_mv = 1000*(wake_final - wake_low)
echo "vref_wake_ns = $&vref_wake_ns"
echo "wake_undershoot_mv = $&wake_undershoot_mv"

* SETTLING AFTER A CODE STEP
* tau is the area between vref and its final value over the step divided by the step,
* which a first-order step gives exactly.
let tau_up = 0
let tau_down = 0
let t0 = 300e-9
while t0 lt 2800e-9
  let t1 = t0 + 200e-9
  let before = t0 - 20e-9
  let after = t1 - 20e-9
  meas tran v0 avg v(vref0) from=$&before to=$&t0
  meas tran vf avg v(vref0) from=$&after to=$&t1
  meas tran area integ v(vref0) from=$&t0 to=$&t1
  let tau = (vf*200e-9 - area)/(vf - v0)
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
  let t0 = t1
end
let vref_tau_up_ns = tau_up*1e9
let vref_tau_down_ns = tau_down*1e9
echo "vref_tau_up_ns = $&vref_tau_up_ns"
echo "vref_tau_down_ns = $&vref_tau_down_ns"
.endc
.end
