.subckt rx_front pad vref cal en iref outp outn vdd vss
Xbias iref en ibias vdd vss rx_bias
Xpreamp pad vref cal en ibias drainp drainn vdd vss rx_preamp
Xpeakp drainp outp vdd rx_pipeak
Xpeakn drainn outn vdd rx_pipeak

* DUMMY GATES
* Gate capacitance sets Cd = 4.1 fF and Cg = 2.6 Cd at tt. Both nodes sit at the same DC
* level, so the two dummies track each other over process, and Cg/Cd stays within 2.55 to 2.66.
Ndummy_drainp vss drainp vss vss nmos_lvt l=20n nfin=56 ; 3.5 fF, with the pair and wire makes Cd
Ndummy_drainn vss drainn vss vss nmos_lvt l=20n nfin=56 ; 3.5 fF, with the pair and wire makes Cd
Ndummy_outp vss outp vss vss nmos_lvt l=20n nfin=167 ; 10.4 fF, with two sampler gates and wire makes Cg
Ndummy_outn vss outn vss vss nmos_lvt l=20n nfin=167 ; 10.4 fF, with two sampler gates and wire makes Cg
.ends rx_front
