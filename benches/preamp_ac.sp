preamp_ac: pi-peaked receiver preamplifier against the same stage with its inductors shorted

.include $ROOT/spice/rx_front.sp

* SHORTED-INDUCTOR COPY
* rx_pipeak with each inductor replaced by a 0 V source, so the Q resistors' DC resistance,
* both halves of every coil capacitance and the wire loads stay on the nodes they load in
* the real cell. It must be kept equal to rx_pipeak by hand, because a bench-local cell
* named rx_pipeak would be replaced by the sign-off tool's copy of the real one.
.subckt flat_load drain out vdd
Rd1 vdd shunt1 {195*rscale}
Rq1 shunt1 coil1 {2.681*rscale}
VLd1short coil1 drain 0
Ccoil1_far coil1 vdd {5.333f*cscale}
Ccoil1_near drain vdd {5.333f*cscale}
VLs1short drain series 0
Rqs series out {2.882*rscale}
Ccoils_near drain vdd {5.733f*cscale}
Ccoils_far series vdd {5.733f*cscale}
VLd2short out coil2 0
Rq2 coil2 shunt2 {5.027*rscale}
Rd2 shunt2 vdd {195*rscale}
Ccoil2_near out vdd {10f*cscale}
Ccoil2_far coil2 vdd {10f*cscale}
Cwire_shunt1 shunt1 vdd {0.15f*wirescale}
Cwire_coil1 coil1 vdd {0.15f*wirescale}
Cwire_series series vdd {0.15f*wirescale}
Cwire_coil2 coil2 vdd {0.15f*wirescale}
Cwire_shunt2 shunt2 vdd {0.15f*wirescale}
Cwire_out out vdd {0.15f*wirescale}
.ends flat_load

* Same bias, pair, common-mode resistor and dummy gates as rx_front, which it must follow.
.subckt front_flat pad vref cal en iref outp outn vdd vss
Xbias iref en ibias vdd vss rx_bias
Xpreamp pad vref cal en ibias drainp drainn vdd vss rx_preamp
Xloadp drainp outp vload flat_load
Xloadn drainn outn vload flat_load
Rcm vdd vload {21.6*rscale}
Cwire_vload vload vss {0.15f*wirescale}
Ndummy_outp vss outp vss vss nmos_lvt l=20n nfin=1196
Ndummy_outn vss outn vss vss nmos_lvt l=20n nfin=1196
.ends front_flat

* SUPPLIES AND BIAS
* In the lane the pad is high at VDD and low near 374 mV at tt, so Vref is trained to
* about 0.77 VDD. The peaked copy has its own supply so its current can be read.
Vdd vdd 0 {vdd}
Vddpeak vddpeak 0 {vdd}
Vref vref 0 {0.77*vdd}
Vcal cal 0 0
Ven en 0 {vdd}
Irefpeak vddpeak irefpeak 50u
Irefflat vdd irefflat 50u
Irefgm vdd irefgm 50u

* INPUT
Vin source 0 dc {0.77*vdd} ac 1

* PADS
* Each copy has its own pad with 150 fF, driven through the 60 Ohm termination.
Rpadpeak source padpeak 60
Cpadpeak padpeak 0 {150f*cscale}
Rpadflat source padflat 60
Cpadflat padflat 0 {150f*cscale}
Rpadgm source padgm 60
Cpadgm padgm 0 {150f*cscale}

* SAMPLER CLOCKS AND TRIMS
* During a decision the even sampler's clock is high and the odd one's is low, and both
* trims sit at code 64 (trim6 high) as the lane ties them.
Vclk clk 0 {vdd}
Vclkb clkb 0 0

* PEAKED STAGE
* The samplers run from the bench supply, so current_ma stays the front end's own.
Xpeak padpeak vref cal en irefpeak outp outn vddpeak 0 rx_front
Xsampeven outp outn clk 0 0 0 0 0 0 vdd qeven qbeven vdd 0 rx_sampler
Xsampodd outp outn clkb 0 0 0 0 0 0 vdd qodd qbodd vdd 0 rx_sampler

* SHORTED-INDUCTOR STAGE
Xflat padflat vref cal en irefflat flatp flatn vdd 0 front_flat
Xflateven flatp flatn clk 0 0 0 0 0 0 vdd flatqeven flatqbeven vdd 0 rx_sampler
Xflatodd flatp flatn clkb 0 0 0 0 0 0 vdd flatqodd flatqbodd vdd 0 rx_sampler

* RESOLVED LATCHES
* With the pad at Vref the deciding sampler sees no input, and a .nodeset still let the
* operating point settle on the metastable balance (both outputs near 0.34 V at tt). A 0 V
* source through 1 H holds its outn at the decision for inp above inn (outn low, q high).
* It carries about 1 nA at DC and is open at every frequency the bench reads, so it is a
* bench feed and no part of the receiver.
Vhold hold 0 0
Lholdpeak hold xsampeven.outn 1
Lholdflat hold xflateven.outn 1

* DEGENERATED PAIR ALONE
* Drains are held near the loaded common mode, so the drain currents show the
* transconductance and its high-frequency boost with no load pole.
Xbiasgm irefgm en ibiasgm vdd 0 rx_bias
Xpreampgm padgm vref cal en ibiasgm gmp gmn vdd 0 rx_preamp
Vgmp gmp 0 {vdd-0.18}
Vgmn gmn 0 {vdd-0.18}

.control
op
let out_cm = v(outp)
let tail_vds = v(xpeak.xpreamp.srcp)
let pair_vgs = v(xpeak.xpreamp.inp) - v(xpeak.xpreamp.srcp)
let pair_vds = v(xpeak.drainn) - v(xpeak.xpreamp.srcp)
let itail = -i(vgmp)*1e6
let current_ma = -i(vddpeak)*1e3
echo "out_cm_v = $&out_cm"
echo "tail_vds_v = $&tail_vds"
echo "pair_vgs_v = $&pair_vgs"
echo "pair_vds_v = $&pair_vds"
echo "itail_ua = $&itail"
echo "current_ma = $&current_ma"

* LATCH CHECK
let split_peak = v(xsampeven.outp) - v(xsampeven.outn)
let split_flat = v(xflateven.outp) - v(xflateven.outn)
let latch_split_v = min(vecmin(split_peak), vecmin(split_flat))
echo "latch_split_v = $&latch_split_v"
if latch_split_v < 0.8*v(vdd)
  echo "error: a deciding sampler is not resolved"
  quit 1
end

ac dec 200 10meg 100g
let peak_db = db(v(outp) - v(outn))
let flat_db = db(v(flatp) - v(flatn))
let gm_db = db(i(vgmn) - i(vgmp))
meas ac low_db find peak_db at=10meg
meas ac low_flat_db find flat_db at=10meg
meas ac low_gm_db find gm_db at=10meg
meas ac max_db max peak_db
meas ac max_gm_db max gm_db
let corner_db = low_db - 3
let corner_flat_db = low_flat_db - 3
meas ac bw when peak_db=corner_db fall=1
meas ac bw_flat when flat_db=corner_flat_db fall=1

let bw_ghz = bw/1e9
let bw_flat_ghz = bw_flat/1e9
let bw_ratio = bw/bw_flat
let dc_gain = 10^(low_db/20)
let peaking_db = max_db - low_db
let ctle_peaking_db = max_gm_db - low_gm_db
echo "bw_ghz = $&bw_ghz"
echo "bw_flat_ghz = $&bw_flat_ghz"
echo "bw_ratio = $&bw_ratio"
echo "dc_gain = $&dc_gain"
echo "peaking_db = $&peaking_db"
echo "ctle_peaking_db = $&ctle_peaking_db"

* GAIN IN CALIBRATION
* With cal high both gates sit at vref, and a pair offset reaches the samplers times this
* gain. A +-7.5 mV threshold shift on the pad-side device stands for a 15 mV pair offset.
alter vcal dc = {vdd}
alter @n.xpeak.xpreamp.ninp[delvtrand] = 0.0075
op
let cal_hi = v(outp) - v(outn)
set cal_hi = "$&cal_hi"
alter @n.xpeak.xpreamp.ninp[delvtrand] = -0.0075
op
let cal_lo = v(outp) - v(outn)
let cal_gain = abs($cal_hi - cal_lo)/0.015
echo "cal_gain = $&cal_gain"
.endc
.end
