.subckt rx_preamp pad vref cal en ibias outp outn vdd vss

* CALIBRATION SELECT
Ncalbn calb cal vss vss nmos_lvt l=20n nfin=1 ; static control
Ncalbp calb cal vdd vdd pmos_lvt l=20n nfin=1 ; static control
Npadn pad calb inp vss nmos_lvt l=20n nfin=4 ; signal path, low resistance into the pair gate
Npadp pad cal inp vdd pmos_lvt l=20n nfin=4 ; passes the upper half of the 0.31 V to VDD swing
Ntien vref cal inp vss nmos_lvt l=20n nfin=1 ; only closed during calibration
Ntiep vref calb inp vdd pmos_lvt l=20n nfin=1 ; only closed during calibration

* BIAS ENABLE
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 ; static control
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 ; static control
Nbiaspass ibias en tailgate vss nmos_lvt l=20n nfin=1 ; gate line only, no DC current
Nbiaspull tailgate enb vss vss nmos_lvt l=20n nfin=1 ; holds the tails off in idle

* INPUT PAIR
* The pad side drives outn, so outp - outn is positive when pad is above vref.
Ninp outn inp srcp vss nmos_lvt l=20n nfin=32 ; about 1.2 uA per fin, gm/Id near 22 and a low Vgs for tail headroom
Ninn outp vref srcn vss nmos_lvt l=20n nfin=32 ; matches the pad side
Ntailp srcp tailgate vss vss nmos_lvt l=20n nfin=8 ; twice the rx_bias reference device, 40 uA
Ntailn srcn tailgate vss vss nmos_lvt l=20n nfin=8 ; twice the rx_bias reference device, 40 uA

* SOURCE DEGENERATION
* The zero sits at 1/(2 pi Rdeg Cdeg) = 3.0 GHz. Rdeg is kept low (about 1.2 dB of boost at tt)
* because a stronger zero widens the shorted-inductor reference more than the peaked stage,
* which pulls the bandwidth ratio under 2 at ss_cold.
Rdeg srcp srcn {600*rscale}
Cdeg srcp srcn {88f*cscale}

* WIRE LOADS
Cwire_calb calb vss {0.15f*wirescale}
Cwire_inp inp vss {0.15f*wirescale}
Cwire_enb enb vss {0.15f*wirescale}
Cwire_tailgate tailgate vss {0.15f*wirescale}
Cwire_srcp srcp vss {0.15f*wirescale}
Cwire_srcn srcn vss {0.15f*wirescale}
Cwire_outp outp vss {0.15f*wirescale}
Cwire_outn outn vss {0.15f*wirescale}
.ends rx_preamp
