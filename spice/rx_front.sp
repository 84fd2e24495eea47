.subckt rx_front pad vref cal en iref outp outn vdd vss
Xbias iref en ibias vdd vss rx_bias
Xpreamp pad vref cal en ibias drainp drainn vdd vss rx_preamp
Xpeakp drainp outp vload rx_pipeak
Xpeakn drainn outn vload rx_pipeak

* COMMON-MODE RESISTOR
* Both loads return through one resistor. It carries no differential current, so it sets
* the output common mode (0.525 V at tt) without changing the gain or the peaking network.
Rcm vdd vload {21.6*rscale}
Cwire_vload vload vss {0.15f*wirescale}

* DUMMY GATES
* The load is sized for Cd = 35.1 fF. At tt the pair's drain (23.4 fF with its gates at AC
* ground) with the near-end coil capacitance and wire makes 34.6 fF, so no drain dummy is
* needed. Cg = 91.2 fF = 2.63 Cd at tt is two sampler input pairs, the coil capacitance at
* the output (15.7 fF) and these gates.
Ndummy_outp vss outp vss vss nmos_lvt l=20n nfin=1196 ; 75 fF at 0.525 V
Ndummy_outn vss outn vss vss nmos_lvt l=20n nfin=1196 ; 75 fF at 0.525 V
.ends rx_front
