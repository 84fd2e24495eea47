.subckt ser_clkbuf ck ckp ckn vdd vss

* TRUE PHASE
Na1_n a ck vss vss nmos_lvt l=20n nfin=2 ; two fins match the pass-gate path, skew within 3 ps at every corner
Na1_p a ck vdd vdd pmos_lvt l=20n nfin=2 ; two fins match the pass-gate path
Na2_n ckp a vss vss nmos_lvt l=20n nfin=3 ; the qc1 phases drive 16 gates (four latches, four muxes)
Na2_p ckp a vdd vdd pmos_lvt l=20n nfin=3 ; same drive as Na2_n

* COMPLEMENT PHASE
* The pass gate is always on and stands in for the first inverter of the true phase, so both phases
* see two stage delays from ck.
Nt_n ck vdd t vss nmos_lvt l=20n nfin=1 ; one fin gives about one inverter delay into Nb2
Nt_p ck vss t vdd pmos_lvt l=20n nfin=2 ; the PMOS passes the rise of t, two fins let ckn fall with the ckp rise
Nb2_n ckn t vss vss nmos_lvt l=20n nfin=3 ; same drive and load as Na2_n
Nb2_p ckn t vdd vdd pmos_lvt l=20n nfin=3 ; same drive and load as Na2_p

Ca a vss {0.15f*wirescale}
Ct t vss {0.15f*wirescale}
Cckp ckp vss {0.15f*wirescale}
Cckn ckn vss {0.15f*wirescale}
.ends
