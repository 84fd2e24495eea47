preamp_ac: pi-peaked receiver preamplifier against the same stage with its inductors shorted

.include $ROOT/spice/rx_front.sp

* SHORTED-INDUCTOR COPY
* Same bias, pair, dummy gates and wire loads as rx_front. Each inductor is shorted together
* with its Q resistor, so the load is Rd1 parallel to Rd2 with all six pipeak wire loads on it.
* Rd and the dummy sizes must follow rx_pipeak and rx_front.
.subckt flat_load drain out vdd
Rd1 vdd drain {8k*rscale}
Rd2 out vdd {8k*rscale}
Vshort drain out 0
Cwire drain vdd {0.9f*wirescale}
.ends flat_load

.subckt front_flat pad vref cal en iref outp outn vdd vss
Xbias iref en ibias vdd vss rx_bias
Xpreamp pad vref cal en ibias drainp drainn vdd vss rx_preamp
Xloadp drainp outp vdd flat_load
Xloadn drainn outn vdd flat_load
Ndummy_drainp vss drainp vss vss nmos_lvt l=20n nfin=56
Ndummy_drainn vss drainn vss vss nmos_lvt l=20n nfin=56
Ndummy_outp vss outp vss vss nmos_lvt l=20n nfin=167
Ndummy_outn vss outn vss vss nmos_lvt l=20n nfin=167
.ends front_flat

* SAMPLER STAND-IN
* Input side of one StrongARM held in reset (clock low): nmos_lvt nfin=4 input pair,
* tail off, drains precharged. To be replaced by rx_sampler once it exists.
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
Vdd vdd 0 {vdd}
Vref vref 0 {0.722*vdd}
Vcal cal 0 0
Ven en 0 {vdd}
Irefpeak vdd irefpeak 20u
Irefflat vdd irefflat 20u
Irefgm vdd irefgm 20u

* INPUT
Vin source 0 dc {0.722*vdd} ac 1

* PADS
* Each copy has its own pad with 150 fF, driven through the 60 Ohm termination.
Rpadpeak source padpeak 60
Cpadpeak padpeak 0 {150f*cscale}
Rpadflat source padflat 60
Cpadflat padflat 0 {150f*cscale}
Rpadgm source padgm 60
Cpadgm padgm 0 {150f*cscale}

* PEAKED STAGE
Xpeak padpeak vref cal en irefpeak outp outn vdd 0 rx_front
Xsamplerpeak1 outp outn vdd 0 sampler_standin
Xsamplerpeak2 outp outn vdd 0 sampler_standin

* SHORTED-INDUCTOR STAGE
Xflat padflat vref cal en irefflat flatp flatn vdd 0 front_flat
Xsamplerflat1 flatp flatn vdd 0 sampler_standin
Xsamplerflat2 flatp flatn vdd 0 sampler_standin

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
let itail = -i(vgmp)*1e6
echo "out_cm_v = $&out_cm"
echo "tail_vds_v = $&tail_vds"
echo "pair_vgs_v = $&pair_vgs"
echo "itail_ua = $&itail"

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
.endc
.end
