tb_sampler: StrongARM sampler with its flip-flop load, speed, sensitivity and 7 b trim

* SUPPLIES
* The sampler has a supply of its own, so its static current can be read apart from the clock
* buffers and the flop.
vsup vdd 0 {vdd}
vsamp vdds 0 {vdd}
vss vss 0 0

* CLOCKS
* 4 GHz from an ideal source with 20 ps edges through kit inverters. clkb clocks the load flop.
* vrun = 0 holds clk low after the first decision.
vck ckrun 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
vrun run 0 1
vonce once 0 pwl(0 1 300p 1 310p 0)
bck ck0 0 v = v(ckrun)*max(v(run), v(once))
xck1 vss vdd ck0 ck1 INVx2_ASAP7_75t_L
xck2 vss vdd ck1 clk INVx4_ASAP7_75t_L
xck3 vss vdd ck1 ck2 INVx2_ASAP7_75t_L
xck4 vss vdd ck2 clkb INVx4_ASAP7_75t_L

* INPUTS
* Each input comes through 200 ohm, the preamplifier's load resistance. The pattern changes at
* mid-cycle. Slot 0 is -100 mV, so every short run starts from a 0 decision, and slot 1 is 0 mV,
* so its decision sees only the dc offset source (vofs).
vpat pat 0 pwl(0 -0.1 250p -0.1 270p 0 500p 0 520p -0.1 750p -0.1 770p 0.1 1000p 0.1 1020p -0.1
+ 1250p -0.1 1270p 0.004 1500p 0.004 1520p 0.1 1750p 0.1 1770p -0.004 2000p -0.004 2020p -0.1
+ 2250p -0.1 2270p 0.002 2500p 0.002 2520p 0.1 2750p 0.1 2770p -0.002 3000p -0.002
+ 3020p -0.1 3250p -0.1 3270p 0.001 3500p 0.001 3520p 0.1 3750p 0.1 3770p -0.001
+ 4000p -0.001 4020p -0.1 4250p -0.1 4270p 0.0005 4500p 0.0005 4520p 0.1 4750p 0.1
+ 4770p -0.0005)
vcmp cmp 0 0.52
vcmn cmn 0 0.52
epat1 inp1 cmp pat 0 0.5
epat2 inn1 cmn pat 0 -0.5
vofs inp0 inp1 0
vofsn inn0 inn1 0
rsp inp0 inp 200
rsn inn0 inn 200

* TRIM CODE
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 1
btrim0 trim0 0 v = v(vdd)*v(bit0)
btrim1 trim1 0 v = v(vdd)*v(bit1)
btrim2 trim2 0 v = v(vdd)*v(bit2)
btrim3 trim3 0 v = v(vdd)*v(bit3)
btrim4 trim4 0 v = v(vdd)*v(bit4)
btrim5 trim5 0 v = v(vdd)*v(bit5)
btrim6 trim6 0 v = v(vdd)*v(bit6)

* DUT AND LOAD
* The trim search runs with withflop = 0 and a capacitor in place of the flop's D input, at under
* half the cost of a run. The flop moved the threshold by 0.2 mV at code 64 and 0.7 mV at
* code 127 (tt).
.param withflop=1
xdut inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdds vss rx_sampler
.if (withflop == 1)
xload vss vdd clkb q qn DFFHQNx1_ASAP7_75t_L
.else
cload q vss 0.6f
.endif

.control
let vh = @vsup[dc]
let half = vh/2
let aborted = 0
let retries = 0
let all_decision_errors = 0
let all_capture_errors = 0
let all_min_input = 0
let all_ckq = 0
let all_ckq1 = 0
let all_reach = 1000
let all_step_max = 0
let all_step_min = 100
let all_zero = 0

foreach cmtag 450 520 600
  let cm = $cmtag/1000
  alter vcmp dc = $&cm
  alter vcmn dc = $&cm
  alter vofs dc = 0
  alter vofsn dc = 0
  alter vbit0 dc = 0
  alter vbit1 dc = 0
  alter vbit2 dc = 0
  alter vbit3 dc = 0
  alter vbit4 dc = 0
  alter vbit5 dc = 0
  alter vbit6 dc = 1

* SPEED AND SENSITIVITY AT CODE 64
* Decision k is taken at the clk edge near 125 ps + k*250 ps and the pattern starts at k = 2.
* Every small input follows a 100 mV decision of the other sign. The flop output is read too.
  tran 1p 5.15n
  let tend = time[length(time)-1]
  let wrong = vector(20)*0
  compose want values 0 0 0 1 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0
  compose amp values 0 0 100 100 100 4 100 4 100 2 100 2 100 1 100 1 100 0.5 100 0.5
  let capture_errors = 0
  let k = 2
  while k lt 20
    let tq = k*250e-12 + 240e-12
    let tf = k*250e-12 + 360e-12
    meas tran qk find v(q) at=$&tq
    meas tran qnk find v(qn) at=$&tf
    let got = qk gt half
    if abs(got - want[$&k]) gt 0.5
      let wrong[$&k] = 1
    end
    let stored = qnk lt half
    if abs(stored - want[$&k]) gt 0.5
      let capture_errors = capture_errors + 1
    end
    let k = k + 1
  end
  let min_input = 100
  let k = 7
  let ok = 1
  while k lt 20
    let previous = k - 2
    if wrong[$&k] + wrong[$&previous] gt 0
      let ok = 0
    end
    if ok
      let min_input = amp[$&k]
    end
    let k = k + 4
  end
  let decision_errors = 20*mean(wrong)

* clock to q, 100 mV after -100 mV (q rises) and back (q falls), then 1 mV
  let tdr = 750e-12 + 50e-12
  let tdf = 1000e-12 + 50e-12
  let td1r = 3250e-12 + 50e-12
  let td1f = 3750e-12 + 50e-12
  meas tran tcr when v(clk)=$&half rise=1 td=$&tdr
  meas tran tqr when v(q)=$&half rise=1 td=$&tdr
  meas tran tcf when v(clk)=$&half rise=1 td=$&tdf
  meas tran tqf when v(q)=$&half fall=1 td=$&tdf
  meas tran tc1r when v(clk)=$&half rise=1 td=$&td1r
  meas tran tq1r when v(q)=$&half rise=1 td=$&td1r
  meas tran tc1f when v(clk)=$&half rise=1 td=$&td1f
  meas tran tq1f when v(q)=$&half fall=1 td=$&td1f
  let ckq = 1e12*(tqr - tcr)
  if tqf - tcf gt tqr - tcr
    let ckq = 1e12*(tqf - tcf)
  end
  let ckq1 = 1e12*(tq1r - tc1r)
  if tq1f - tc1f gt tq1r - tc1r
    let ckq1 = 1e12*(tq1f - tc1f)
  end
  echo decision_errors_cm$cmtag = $&decision_errors
  echo capture_errors_cm$cmtag = $&capture_errors
  echo min_input_mv_cm$cmtag = $&min_input
  echo clk_to_q_ps_cm$cmtag = $&ckq
  echo clk_to_q_1mv_ps_cm$cmtag = $&ckq1
  set s_decision = "$&decision_errors"
  set s_capture = "$&capture_errors"
  set s_min_input = "$&min_input"
  set s_ckq = "$&ckq"
  set s_ckq1 = "$&ckq1"
  set s_end = "$&tend"
  setplot const
  destroy all
  if $s_end lt 5.14e-9
    let aborted = aborted + 1
  end
  let all_decision_errors = all_decision_errors + $s_decision
  let all_capture_errors = all_capture_errors + $s_capture
  if $s_min_input gt all_min_input
    let all_min_input = $s_min_input
  end
  if $s_ckq gt all_ckq
    let all_ckq = $s_ckq
  end
  if $s_ckq1 gt all_ckq1
    let all_ckq1 = $s_ckq1
  end

end

* TRIM SEARCH WITHOUT THE FLOP
alterparam withflop=0
reset

* STATIC CURRENT
* Read at 1 ns with clk held low (tail off) after one decision. The operating point alone can
* leave the SR latch halfway, which draws crowbar current, and the decision sets it. The ladders
* draw most at the alternating codes 43 and 85.
alter vrun dc = 0
let static = 0
compose probes values 0 43 64 85 127
let n = 0
while n lt length(probes)
  let c = probes[$&n]
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  let b6 = floor(c/64)
  alter vbit0 dc = $&b0
  alter vbit1 dc = $&b1
  alter vbit2 dc = $&b2
  alter vbit3 dc = $&b3
  alter vbit4 dc = $&b4
  alter vbit5 dc = $&b5
  alter vbit6 dc = $&b6
  tran 1p 1n
  let tend = time[length(time)-1]
  let current = 0
  let split = 0
  if tend gt 0.99e-9
    meas tran icc find i(vsamp) at=0.99n
    meas tran qend find v(q) at=0.99n
    meas tran qbend find v(qb) at=0.99n
    let current = -icc
    let split = abs(qend - qbend)
  end
  set s_current = "$&current"
  set s_split = "$&split"
  setplot const
  destroy all
  if ($s_current gt 1e-3) | ($s_current le 0) | ($s_split lt half)
    let aborted = aborted + 1
  end
  if $s_current gt static
    let static = $s_current
  end
  let n = n + 1
end
let static_ua = 1e6*static
echo static_current_ua = $&static_ua
alter vrun dc = 1

foreach cmtag 520 450 600
  let cm = $cmtag/1000
  alter vcmp dc = $&cm
  alter vcmn dc = $&cm
  alter vofs dc = 0
  alter vofsn dc = 0
  alter vbit0 dc = 0
  alter vbit1 dc = 0
  alter vbit2 dc = 0
  alter vbit3 dc = 0
  alter vbit4 dc = 0
  alter vbit5 dc = 0
  alter vbit6 dc = 1

* TRIM
* Each code is bisected on the dc input to 0.2 mV inside a window placed from the codes already
* found, or from the mirror code 128 - c where it is known (the ladders are symmetric about 64).
* A window that holds no change of decision is moved out and searched again. The second
* decision of each run is read, because the first one starts from a full operating-point
* precharge that the sampler never sees at 4 GHz. The ends of the common-mode range skip the
* carries into bit 5 and the 63 to 64 step, the mirror of 64 to 65.
  if $cmtag = 520
    compose order values 64 65 63 127 1 0 126 96 32 31 95
    compose pairs values 0 31 63 64 95 126
  else
    compose order values 64 65 127 1 0 126
    compose pairs values 0 64 126
  end
  let offs = vector(128)*0
  let known = vector(128)*0
  let slope = 1.9e-3
  let tol = 0.2e-3
  let n = 0
  while n lt length(order)
    let c = order[$&n]
    let b0 = c - 2*floor(c/2)
    let b1 = floor(c/2) - 2*floor(c/4)
    let b2 = floor(c/4) - 2*floor(c/8)
    let b3 = floor(c/8) - 2*floor(c/16)
    let b4 = floor(c/16) - 2*floor(c/32)
    let b5 = floor(c/32) - 2*floor(c/64)
    let b6 = floor(c/64)
    alter vbit0 dc = $&b0
    alter vbit1 dc = $&b1
    alter vbit2 dc = $&b2
    alter vbit3 dc = $&b3
    alter vbit4 dc = $&b4
    alter vbit5 dc = $&b5
    alter vbit6 dc = $&b6

*   window from the mirror code or the nearest measured codes
    let below = -1
    let above = -1
    let k = 0
    while k lt 128
      if known[$&k]
        if k lt c
          let below = k
        end
        if (k gt c) & (above lt 0)
          let above = k
        end
      end
      let k = k + 1
    end
    let mirror = 128 - c
    let centre = 0
    let width = 10e-3
    if (below ge 0) & (above ge 0)
      let centre = offs[$&below] + (c - below)*(offs[$&above] - offs[$&below])/(above - below)
      let distance = c - below
      if above - c lt distance
        let distance = above - c
      end
      let width = 0.6e-3 + 0.1*distance*slope
    end
    if (below ge 0) & (above lt 0)
      let centre = offs[$&below] + 0.93*(c - below)*slope
      let width = 0.6e-3 + 0.08*(c - below)*slope
    end
    if (below lt 0) & (above ge 0)
      let centre = offs[$&above] - 0.93*(above - c)*slope
      let width = 0.6e-3 + 0.08*(above - c)*slope
    end
    if (mirror lt 128) & (c ne 64)
      if known[$&mirror]
        let centre = 2*offs[64] - offs[$&mirror]
        let width = 0.6e-3
      end
    end

    let lo = centre - width
    let hi = centre + width
    let searching = 1
    let tries = 0
    while searching
      let lo0 = lo
      let hi0 = hi
      while hi - lo gt tol
        let mid = (lo + hi)/2
        alter vofs dc = $&mid/2
        alter vofsn dc = -$&mid/2
        tran 1p 0.57n
        let tend = time[length(time)-1]
        meas tran qv find v(q) at=0.55n
        set decided = "$&qv"
        set ended = "$&tend"
        setplot const
        destroy all
        if $ended lt 0.56e-9
          let aborted = aborted + 1
        end
        if $decided gt half
          let hi = mid
        else
          let lo = mid
        end
      end
      let searching = 0
      if hi ge hi0
        let lo = hi0 - tol
        let hi = hi0 + 4*width
        let searching = 1
      end
      if lo le lo0
        let hi = lo0 + tol
        let lo = lo0 - 4*width
        let searching = 1
      end
      let tries = tries + searching
      if tries gt 5
        let searching = 0
        let aborted = aborted + 1
      end
    end
    let retries = retries + tries
    let offs[$&c] = (lo + hi)/2
    let known[$&c] = 1
    if c = 65
      let slope = offs[65] - offs[64]
    end
    let n = n + 1
  end

  let low = 1000*offs[0]
  let zero = 1000*offs[64]
  let high = 1000*offs[127]
  let step_max = 0
  let step_min = 100
  let n = 0
  while n lt length(pairs)
    let c = pairs[$&n]
    let next = c + 1
    let s = 1000*(offs[$&next] - offs[$&c])
    if s gt step_max
      let step_max = s
    end
    if s lt step_min
      let step_min = s
    end
    let n = n + 1
  end
  echo trim_low_mv_cm$cmtag = $&low
  echo trim_zero_mv_cm$cmtag = $&zero
  echo trim_high_mv_cm$cmtag = $&high
  echo trim_step_max_mv_cm$cmtag = $&step_max
  echo trim_step_min_mv_cm$cmtag = $&step_min
  if -low lt all_reach
    let all_reach = -low
  end
  if high lt all_reach
    let all_reach = high
  end
  if step_max gt all_step_max
    let all_step_max = step_max
  end
  if step_min lt all_step_min
    let all_step_min = step_min
  end
  if abs(zero) gt all_zero
    let all_zero = abs(zero)
  end
end

* WORST OVER THE COMMON MODES
echo decision_errors = $&all_decision_errors
echo capture_errors = $&all_capture_errors
echo min_input_mv = $&all_min_input
echo clk_to_q_ps = $&all_ckq
echo clk_to_q_1mv_ps = $&all_ckq1
echo trim_reach_mv = $&all_reach
echo trim_zero_mv = $&all_zero
echo trim_step_max_mv = $&all_step_max
echo trim_step_min_mv = $&all_step_min
echo search_retries = $&retries
echo aborted_runs = $&aborted
.endc
.end
