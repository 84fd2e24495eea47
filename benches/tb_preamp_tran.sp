tb_preamp_tran: receiver front end eye at 8 Gb/s from a POD pad with slow rising edges

.include $ROOT/spice/rx_front.sp

* SAMPLER STAND-IN
* Input side of one StrongARM held in reset with its clock low. The input pair is
* nmos_lvt with 4 fins as in rx_sampler, the tail is off and the drains are precharged.
* The trim network and the latch of rx_sampler are left out.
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

* SUPPLIES AND BIAS
* Vref comes from the ladder and selector at code 78 (0.768 VDD), the lane's trained
* level for a VDD high and a 374 mV low at tt. This pad swings deeper (389 mV, low at
* 48/108 VDD), which is the harder case for the output low level and the dummy gates.
* The Vref cells sit on vddv, because ngspice substitutes the .param vdd for a node
* named vdd beyond about the hundredth node of an instance line.
Vdd vdd 0 {vdd}
Vddv vddv 0 {vdd}
Vcal cal 0 0
Ven en 0 {vdd}
Iref vdd iref 50u

* VREF
Xladder vddv tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44
+ tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59
+ tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74
+ tap75 tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89
+ tap90 tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103
+ tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116
+ tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 vddv 0
+ vref_ladder
Xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90
+ tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104
+ tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117
+ tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vddv 0 0 0 0 0 vddv 0 0 0 vref vddv 0 vref_mux

* POD PAD
* The 48 Ohm pull-down is a conductance that ramps in 20 ps. Line and both pads are
* lumped into 0.88 pF at the pad, so a rising edge relaxes through the 60 Ohm termination
* alone (53 ps) and a falling edge through 48 parallel 60 Ohm.
Rterm vdd pad 60
Cline pad 0 0.88p
Bdriver pad 0 I = v(pad)*v(pulldown)/48
* pulldown is high for a 0 bit. First 40 bits of PRBS7 (all-ones seed), 125 ps each:
* 1111111 000000 1 00000 11 0000 1 0 1 000 1111 00 1 00
Vpulldown pulldown 0 pwl(0 0 865p 0 885p 1 1615p 1 1635p 0 1740p 0 1760p 1
+ 2365p 1 2385p 0 2615p 0 2635p 1 3115p 1 3135p 0 3240p 0 3260p 1 3365p 1 3385p 0
+ 3490p 0 3510p 1 3865p 1 3885p 0 4365p 0 4385p 1 4615p 1 4635p 0 4740p 0 4760p 1)

* FRONT END AND SAMPLER LOAD
Xfront pad vref cal en iref outp outn vdd 0 rx_front
Xsampler1 outp outn vdd 0 sampler_standin
Xsampler2 outp outn vdd 0 sampler_standin

.control
tran 1p 5.2n
linearize v(outp) v(outn) v(xfront.drainp) v(xfront.drainn) v(vref)
let vdiff = v(outp) - v(outn)
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0

* EYE OVER SAMPLING PHASE
* Bit k is sampled at k UI plus a phase of 0 to 2 UI, which spans the latency. The first
* eight bits settle the bias and are not scored. The opening at a phase is the lowest
* sampled 1 less the highest sampled 0.
let height = -1
let width = 0
let best_phase = 0
let phase = 0
while phase < 250
  let low_one = 1
  let high_zero = -1
  let k = 8
  while k < 40
    let sample = vdiff[k*125 + phase]
    if bits[k] > 0.5
      if sample < low_one
        let low_one = sample
      end
    else
      if sample > high_zero
        let high_zero = sample
      end
    end
    let k = k + 1
  end
  let opening = low_one - high_zero
  if opening > height
    let height = opening
    let best_phase = phase
  end
  if opening > 0
    let width = width + 1
  end
  let phase = phase + 1
end
let eye_height_mv = height*1000
let eye_width_ui = width/125
let eye_phase_ps = best_phase
echo "eye_height_mv = $&eye_height_mv"
echo "eye_width_ui = $&eye_width_ui"
echo "eye_phase_ps = $&eye_phase_ps"

* OUTPUT AND DRAIN LEVELS AFTER THE FIRST EIGHT BITS
* The dummy gates sit on the outputs and must stay above threshold. The drains carry no
* dummy, and their low level shows the pair's drain-source headroom.
let out_min = vecmin(v(outp)[1000,5200])
let out_max = vecmax(v(outp)[1000,5200])
let drain_min = vecmin(v(xfront.drainp)[1000,5200])
let other = vecmin(v(outn)[1000,5200])
if other < out_min
  let out_min = other
end
let other = vecmax(v(outn)[1000,5200])
if other > out_max
  let out_max = other
end
let other = vecmin(v(xfront.drainn)[1000,5200])
if other < drain_min
  let drain_min = other
end
let out_min_mv = out_min*1000
let out_max_mv = out_max*1000
let drain_min_mv = drain_min*1000
echo "out_min_mv = $&out_min_mv"
echo "out_max_mv = $&out_max_mv"
echo "drain_min_mv = $&drain_min_mv"
let vref_wander_mv = (vecmax(v(vref)[1000,5200]) - vecmin(v(vref)[1000,5200]))*1000
echo "vref_wander_mv = $&vref_wander_mv"
let vref_shift_mv = (mean(v(vref)[1000,5200]) - v(vref)[0])*1000
echo "vref_shift_mv = $&vref_shift_mv"
.endc
.end
