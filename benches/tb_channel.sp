interposer3 lane with POD bench sources, terminations and pads

.include $ROOT/channel/interposer.sp
.include $ROOT/benches/pod_source.sp
.include $ROOT/benches/pod_term.sp

* SUPPLIES
Vterm vterm 0 {vdd}
Vquiet quiet 0 0

* PATTERNS
* PRBS7 (x^7 + x^6 + 1, seed 1111111) from 1 ns, the neighbours 42 and 85 bits later in the
* sequence. ctl is high for a 0 bit because the source pulls the pad down.
Vctl_v ctl_v 0 pwl(
+ 0p 0 990p 0 1010p 1 1740p 1 1760p 0 1865p 0 1885p 1 2490p 1 2510p 0 2740p 0 2760p 1 3240p 1 3260p 0
+ 3365p 0 3385p 1 3490p 1 3510p 0 3615p 0 3635p 1 3990p 1 4010p 0 4490p 0 4510p 1 4740p 1 4760p 0
+ 4865p 0 4885p 1 5240p 1 5260p 0 5365p 0 5385p 1 5490p 1 5510p 0 5740p 0 5760p 1 5990p 1 6010p 0
+ 6365p 0 6385p 1 6490p 1 6510p 0 6615p 0 6635p 1 6740p 1 6760p 0 6865p 0 6885p 1 7115p 1 7135p 0
+ 7740p 0 7760p 1 7865p 1 7885p 0 7990p 0 8010p 1 8490p 1 8510p 0 8865p 0 8885p 1 9240p 1 9260p 0
+ 9365p 0 9385p 1 9615p 1 9635p 0 9740p 0 9760p 1 9990p 1 10010p 0 10240p 0 10260p 1 10365p 1
+ 10385p 0 10615p 0 10635p 1 10740p 1 10760p 0 10865p 0 10885p 1 10990p 1 11010p 0 11240p 0 11260p 1
+ 11365p 1 11385p 0 11865p 0 11885p 1 11990p 1 12010p 0 12240p 0 12260p 1 12615p 1 12635p 0 12865p 0
+ 12885p 1 12990p 1 13010p 0 13115p 0 13135p 1 13365p 1 13385p 0 13490p 0 13510p 1 13615p 1 13635p 0
+ 13990p 0 14010p 1 14115p 1 14135p 0 14490p 0 14510p 1 14740p 1 14760p 0 14990p 0 15010p 1 15240p 1
+ 15260p 0 15365p 0 15385p 1 15490p 1 15510p 0 15615p 0 15635p 1 15740p 1 15760p 0 15865p 0 15885p 1
+ 15990p 1 16010p 0)
Vctl_a ctl_a 0 pwl(
+ 0p 0 1115p 0 1135p 1 1240p 1 1260p 0 1365p 0 1385p 1 1490p 1 1510p 0 1615p 0 1635p 1 1865p 1
+ 1885p 0 2490p 0 2510p 1 2615p 1 2635p 0 2740p 0 2760p 1 3240p 1 3260p 0 3615p 0 3635p 1 3990p 1
+ 4010p 0 4115p 0 4135p 1 4365p 1 4385p 0 4490p 0 4510p 1 4740p 1 4760p 0 4990p 0 5010p 1 5115p 1
+ 5135p 0 5365p 0 5385p 1 5490p 1 5510p 0 5615p 0 5635p 1 5740p 1 5760p 0 5990p 0 6010p 1 6115p 1
+ 6135p 0 6615p 0 6635p 1 6740p 1 6760p 0 6990p 0 7010p 1 7365p 1 7385p 0 7615p 0 7635p 1 7740p 1
+ 7760p 0 7865p 0 7885p 1 8115p 1 8135p 0 8240p 0 8260p 1 8365p 1 8385p 0 8740p 0 8760p 1 8865p 1
+ 8885p 0 9240p 0 9260p 1 9490p 1 9510p 0 9740p 0 9760p 1 9990p 1 10010p 0 10115p 0 10135p 1 10240p 1
+ 10260p 0 10365p 0 10385p 1 10490p 1 10510p 0 10615p 0 10635p 1 10740p 1 10760p 0 11615p 0 11635p 1
+ 12365p 1 12385p 0 12490p 0 12510p 1 13115p 1 13135p 0 13365p 0 13385p 1 13865p 1 13885p 0 13990p 0
+ 14010p 1 14115p 1 14135p 0 14240p 0 14260p 1 14615p 1 14635p 0 15115p 0 15135p 1 15365p 1 15385p 0
+ 15490p 0 15510p 1 15865p 1 15885p 0 15990p 0 16010p 1 16115p 1 16135p 0 16365p 0 16385p 1 16615p 1
+ 16635p 0)
Vctl_b ctl_b 0 pwl(
+ 0p 0 1240p 0 1260p 1 1365p 1 1385p 0 1615p 0 1635p 1 1990p 1 2010p 0 2240p 0 2260p 1 2365p 1
+ 2385p 0 2490p 0 2510p 1 2740p 1 2760p 0 2865p 0 2885p 1 2990p 1 3010p 0 3365p 0 3385p 1 3490p 1
+ 3510p 0 3865p 0 3885p 1 4115p 1 4135p 0 4365p 0 4385p 1 4615p 1 4635p 0 4740p 0 4760p 1 4865p 1
+ 4885p 0 4990p 0 5010p 1 5115p 1 5135p 0 5240p 0 5260p 1 5365p 1 5385p 0 6240p 0 6260p 1 6990p 1
+ 7010p 0 7115p 0 7135p 1 7740p 1 7760p 0 7990p 0 8010p 1 8490p 1 8510p 0 8615p 0 8635p 1 8740p 1
+ 8760p 0 8865p 0 8885p 1 9240p 1 9260p 0 9740p 0 9760p 1 9990p 1 10010p 0 10115p 0 10135p 1 10490p 1
+ 10510p 0 10615p 0 10635p 1 10740p 1 10760p 0 10990p 0 11010p 1 11240p 1 11260p 0 11615p 0 11635p 1
+ 11740p 1 11760p 0 11865p 0 11885p 1 11990p 1 12010p 0 12115p 0 12135p 1 12365p 1 12385p 0 12990p 0
+ 13010p 1 13115p 1 13135p 0 13240p 0 13260p 1 13740p 1 13760p 0 14115p 0 14135p 1 14490p 1 14510p 0
+ 14615p 0 14635p 1 14865p 1 14885p 0 14990p 0 15010p 1 15240p 1 15260p 0 15490p 0 15510p 1 15615p 1
+ 15635p 0 15865p 0 15885p 1 15990p 1 16010p 0 16115p 0 16135p 1 16240p 1 16260p 0 16490p 0 16510p 1
+ 16615p 1 16635p 0)

* DRIVEN LANE
Xsrc_a ctl_a near_a 0 pod_source
Xsrc_v ctl_v near_v 0 pod_source
Xsrc_b ctl_b near_b 0 pod_source
Cnear_a near_a 0 {150f*cscale}
Cnear_v near_v 0 {150f*cscale}
Cnear_b near_b 0 {150f*cscale}
Xline near_a near_v near_b far_a far_v far_b 0 interposer3
Cfar_a far_a 0 {150f*cscale}
Cfar_v far_v 0 {150f*cscale}
Cfar_b far_b 0 {150f*cscale}
Xterm_a far_a vterm pod_term
Xterm_v far_v vterm pod_term
Xterm_b far_b vterm pod_term

* QUIET VICTIM
Xqsrc_a ctl_a qnear_a 0 pod_source
Xqsrc_v quiet qnear_v 0 pod_source
Xqsrc_b ctl_b qnear_b 0 pod_source
Cqnear_a qnear_a 0 {150f*cscale}
Cqnear_v qnear_v 0 {150f*cscale}
Cqnear_b qnear_b 0 {150f*cscale}
Xqline qnear_a qnear_v qnear_b qfar_a qfar_v qfar_b 0 interposer3
Cqfar_a qfar_a 0 {150f*cscale}
Cqfar_v qfar_v 0 {150f*cscale}
Cqfar_b qfar_b 0 {150f*cscale}
Xqterm_a qfar_a vterm pod_term
Xqterm_v qfar_v vterm pod_term
Xqterm_b qfar_b vterm pod_term

.control
tran 1p 18n 0 1p
linearize v(far_v) v(near_v) v(qnear_v) v(qfar_v) v(vterm)
meas tran vdd_v find v(vterm) at=1n

* LEVELS
meas tran far_high_v find v(far_v) at=0.99n             ; idle before the first bit
meas tran far_low_v find v(far_v) at=1.74n              ; end of the six 0s
meas tran near_low_v find v(near_v) at=1.74n
meas tran far_end_high_v find v(far_v) at=16.865n       ; end of the seven 1s
let far_high_mv = far_high_v * 1000
let far_low_mv = far_low_v * 1000
let near_low_mv = near_low_v * 1000
let far_end_high_mv = far_end_high_v * 1000
let pod_low_mv = vdd_v * 48 / 108 * 1000

* CROSSTALK
meas tran qnear_top max v(qnear_v) from=1n to=17.5n
meas tran qnear_bottom min v(qnear_v) from=1n to=17.5n
meas tran qfar_top max v(qfar_v) from=1n to=17.5n
meas tran qfar_bottom min v(qfar_v) from=1n to=17.5n
let next_mv = 1000 * max(qnear_top - vdd_v, vdd_v - qnear_bottom)
let fext_mv = 1000 * max(qfar_top - vdd_v, vdd_v - qfar_bottom)

* FAR-END EYE
* Every bit is sampled at 63 phases 2 ps apart; the opening is the lowest 1 less the highest 0.
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
* linearize keeps the 1 ps step from 0, so sample n lies at n ps.
let threshold = (far_high_v + far_low_v) / 2
let eye = -1
let open_phases = 0
let phase = 0
while phase < 63
  let top = 10
  let bottom = -10
  let k = 0
  while k < 127
    let index = 1000 + k * 125 + phase * 2
    let sample = v(far_v)[index]
    if bits[k] > 0.5
      let top = min(top, sample)
    else
      let bottom = max(bottom, sample)
    end
    let k = k + 1
  end
  let eye = max(eye, top - bottom)
  if top > threshold
    if bottom < threshold
      let open_phases = open_phases + 1
    end
  end
  let phase = phase + 1
end
let far_eye_mv = eye * 1000
let far_eye_ps = open_phases * 2

print far_high_mv far_low_mv near_low_mv far_end_high_mv pod_low_mv
print far_eye_mv far_eye_ps next_mv fext_mv
.endc
.end
