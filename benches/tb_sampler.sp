tb_sampler: StrongARM sampler with its flip-flop load, speed, sensitivity and trim

* SUPPLIES
vsup vdd 0 {vdd}
vss vss 0 0

* CLOCKS
* 4 GHz from an ideal source with 20 ps edges through kit inverters. clkb clocks the load flop.
vck ck0 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
xck1 vss vdd ck0 ck1 INVx2_ASAP7_75t_L
xck2 vss vdd ck1 clk INVx4_ASAP7_75t_L
xck3 vss vdd ck1 ck2 INVx2_ASAP7_75t_L
xck4 vss vdd ck2 clkb INVx4_ASAP7_75t_L

* INPUTS
* Common mode 0.45 V through 500 ohm, standing in for the preamplifier output. The pattern
* changes at mid-cycle. Slots 0 and 1 are 0 mV, so a short run sees only the dc offset source (vofs).
vpat pat 0 pwl(0 0 500p 0 520p -0.1 750p -0.1 770p 0.1 1000p 0.1 1020p -0.1 1250p -0.1
+ 1270p 0.004 1500p 0.004 1520p 0.1 1750p 0.1 1770p -0.004 2000p -0.004 2020p -0.1
+ 2250p -0.1 2270p 0.002 2500p 0.002 2520p 0.1 2750p 0.1 2770p -0.002 3000p -0.002
+ 3020p -0.1 3250p -0.1 3270p 0.001 3500p 0.001 3520p 0.1 3750p 0.1 3770p -0.001
+ 4000p -0.001 4020p -0.1 4250p -0.1 4270p 0.0005 4500p 0.0005 4520p 0.1 4750p 0.1
+ 4770p -0.0005)
vcmp cmp 0 0.45
vcmn cmn 0 0.45
epat1 inp1 cmp pat 0 0.5
epat2 inn1 cmn pat 0 -0.5
vofs inp0 inp1 0
vofsn inn0 inn1 0
rsp inp0 inp 500
rsn inn0 inn 500

* TRIM CODE
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

* DUT AND LOAD
xdut inp inn clk trim0 trim1 trim2 trim3 trim4 q qb vdd vss rx_sampler
xload vss vdd clkb q qn DFFHQNx1_ASAP7_75t_L

.control
let vh = @vsup[dc]
let half = vh/2
let aborted = 0

* SPEED AND SENSITIVITY AT CODE 16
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
echo decision_errors = $&decision_errors
echo capture_errors = $&capture_errors
echo min_input_mv = $&min_input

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
let ckq_rise = 1e12*(tqr - tcr)
let ckq_fall = 1e12*(tqf - tcf)
let ckq1_rise = 1e12*(tq1r - tc1r)
let ckq1_fall = 1e12*(tq1f - tc1f)
echo clk_to_q_rise_ps = $&ckq_rise
echo clk_to_q_fall_ps = $&ckq_fall
echo clk_to_q_1mv_rise_ps = $&ckq1_rise
echo clk_to_q_1mv_fall_ps = $&ckq1_fall
set short = 0
if tend lt 5.14e-9
  set short = 1
end
setplot const
destroy all
let aborted = $short

* TRIM
* Each code is bisected on the dc input from a window placed by the codes already found, and
* stops below 0.1 mV. The second decision of each run is read, because the first one starts
* from a full operating-point precharge that the sampler never sees at 4 GHz.
compose codes values 16 17 15 24 23 31 30 8 7 1 0
compose from values 16 16 16 17 24 24 31 15 8 8 1
let offs = vector(32)*0
let step = 2.8e-3
let window_hits = 0
let n = 0
while n lt length(codes)
  let c = codes[$&n]
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16)
  alter vt0 dc = $&b0 * vh
  alter vt1 dc = $&b1 * vh
  alter vt2 dc = $&b2 * vh
  alter vt3 dc = $&b3 * vh
  alter vt4 dc = $&b4 * vh
  let p = from[$&n]
  let centre = offs[$&p] + (c - p)*step
  let width = 2e-3 + 0.3*abs(c - p)*step
  if c = 16
    let width = 10e-3
  end
  let lo = centre - width
  let hi = centre + width
  while hi - lo gt 0.1e-3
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
  let offs[$&c] = (lo + hi)/2
  if (hi gt centre + width - 0.2e-3) | (lo lt centre - width + 0.2e-3)
    let window_hits = window_hits + 1
  end
  if c = 17
    let step = offs[17] - offs[16]
  end
  let n = n + 1
end
let off0 = 1000*offs[0]
let off16 = 1000*offs[16]
let off31 = 1000*offs[31]
* Steps are read at both ends, where the curvature is largest, and across the carries into
* bits 3 and 4, where a mismatched binary weight would show.
compose pairs values 0 7 15 16 23 30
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
let reach = -off0
if off31 lt reach
  let reach = off31
end
echo trim_offset_code0_mv = $&off0
echo trim_offset_code16_mv = $&off16
echo trim_offset_code31_mv = $&off31
echo trim_reach_mv = $&reach
echo trim_step_max_mv = $&step_max
echo trim_step_min_mv = $&step_min
echo search_window_hits = $&window_hits
echo aborted_runs = $&aborted
.endc
.end
