.subckt rx_preamp pad vref cal en ibias outp outn vdd vss

* CALIBRATION SELECT
Ncalbn calb cal vss vss nmos_lvt l=20n nfin=1 ; static control
Ncalbp calb cal vdd vdd pmos_lvt l=20n nfin=1 ; static control
Npadn pad calb inp vss nmos_lvt l=20n nfin=10 ; helps only near the pad low level
Npadp pad cal inp vdd pmos_lvt l=20n nfin=270 ; signal path, about 35 Ohm at 0.54 V into the 60 fF pair gate
Ntien vref cal inp vss nmos_lvt l=20n nfin=8 ; only closed during calibration
Ntiep vref calb inp vdd pmos_lvt l=20n nfin=8 ; holds inp within 1 mV of vref against the open pad switch's leakage at 105 C

* BIAS ENABLE
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 ; static control
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 ; static control
Nbiaspass ibias en tailgate vss nmos_lvt l=20n nfin=4 ; gate line only, no DC current
Nbiaspull tailgate enb vss vss nmos_lvt l=20n nfin=4 ; holds the tails off in idle

* INPUT PAIR
* The pad side drives outn, so outp - outn is positive when pad is above vref.
Ninp outn inp srcp vss nmos_lvt l=20n nfin=1750 ; 0.7 uA a fin at gm/Id near 28, and its drain is most of Cd
Ninn outp vref srcn vss nmos_lvt l=20n nfin=1750 ; matches the pad side
Ntailp srcp tailgate vss vss nmos_lvt l=20n nfin=300 ; 25 times the rx_bias reference device, 1.25 mA
Ntailn srcn tailgate vss vss nmos_lvt l=20n nfin=300 ; 25 times the rx_bias reference device, 1.25 mA

* SOURCE DEGENERATION
* The zero sits at 1/(2 pi Rdeg Cdeg) = 6.0 GHz and the degeneration factor 1 + gm Rdeg/2 is
* about 1.4, so the pole is near 8.5 GHz. It lifts the high end against the pad pole.
Rdeg srcp srcn {25*rscale}
Cdeg srcp srcn {1061f*cscale}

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
