tb_vref: vref ladder and per-DQ selector, DC accuracy and settling

* SUPPLIES
* The supply nets are not called vdd. ngspice substitutes a .param value for a node name that
* matches it beyond about the hundredth node of an instance line, and vdd is a .param here.
vsup vddm 0 {vdd}
vladder vddl 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* DUT
xladder en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60
+ tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90
+ tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104
+ tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117
+ tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 vddl vss vref_ladder
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46
+ tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61
+ tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76
+ tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91
+ tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105
+ tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118
+ tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 code0 code1 code2 code3 code4
+ code5 code6 vref vddm vss vref_mux

* PREAMPLIFIER STAND-IN
* The vref input of the preamplifier is one NMOS gate, taken here as nfin=8.
Nload vddm vref vss vss nmos_lvt l=20n nfin=8

* CODE 64 STEPPING TO 100 AT 2 NS
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 dc 0 pwl(0 0 2n 0 2.02n {vdd})
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 dc 0 pwl(0 0 2n 0 2.02n {vdd})
vc6 code6 0 dc 0 pwl(0 {vdd} 1 {vdd})

.control
let vh = @vsup[dc]
let lsb = 0.6*vh/127
let worst = 0
let ladder_ua = 0
compose codes values 0 7 8 56 63 64 100 120 127
let n = 0
while n lt length(codes)
  let c = codes[$&n]
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b6 = floor(c/64)
  alter vc0 dc = $&b0 * vh
  alter vc1 dc = $&b1 * vh
  alter vc2 dc = $&b2 * vh
  alter vc3 dc = $&b3 * vh
  alter vc4 dc = $&b4 * vh
  alter vc5 dc = $&b5 * vh
  alter vc6 dc = $&b6 * vh
  op
  set vrefs = "$&v(vref)"
  set ladders = "$&i(vladder)"
  setplot const
  destroy all
  let ideal = vh*(0.4 + 0.6*c/127)
  let err = 1000*($vrefs - ideal)
  let vref_mv = 1000*$vrefs
  echo vref_code$&c = $&vref_mv
  echo error_code$&c = $&err
  if abs(err) gt worst
    let worst = abs(err)
  end
  if c = 64
    let ladder_ua = -1e6*$ladders
  end
  let n = n + 1
end
let worst_lsb = worst/(1000*lsb)
echo vref_error_max_mv = $&worst
echo vref_error_max_lsb = $&worst_lsb
echo ladder_current_ua = $&ladder_ua

* settling after 64 -> 100, to half a step of the final value
alter vc0 dc = 0
alter vc1 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
tran 10p 400n
let final = vh*(0.4 + 0.6*100/127)
let target = final - lsb/2
meas tran tcross when v(vref)=$&target rise=1
let settle_ns = (tcross - 2.01e-9)*1e9
echo vref_settle_ns = $&settle_ns
.endc
.end
