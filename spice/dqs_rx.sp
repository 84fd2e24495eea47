.subckt dqs_rx dqsp dqsn en ck vdd vss

* CML STAGE
N1 xn dqsp tail vss nmos_lvt l=20n nfin=8 ; steers the whole tail with the 0.39 V POD swing
N2 xp dqsn tail vss nmos_lvt l=20n nfin=8 ; matched to N1
N3 tail en vss vss nmos_lvt l=20n nfin=8 ; self-biased tail, in triode at the POD common mode
R1 vdd xn {2200*rscale}
R2 vdd xp {2200*rscale}

* CONVERTER
* The mirror is placed on the xp side so that o2 rises with the strobe. Pair and mirror
* are kept equal because that choice held the converter duty error near 1 ps at every corner.
N4 dm xp t2 vss nmos_lvt l=20n nfin=4 ; converter pair, works at the 0.5 V CML common mode
N5 o2 xn t2 vss nmos_lvt l=20n nfin=4 ; matched to N4
Np6 dm dm vdd vdd pmos_lvt l=20n nfin=4 ; mirror diode, equal to the pair for symmetric edges
Np7 o2 dm vdd vdd pmos_lvt l=20n nfin=4 ; mirror output, matched to Np6
N8 t2 en vss vss nmos_lvt l=20n nfin=6 ; converter tail, off with en
Np9 o2 en vdd vdd pmos_lvt l=20n nfin=1 ; holds o2 high when disabled so nothing floats

* OUTPUT INVERTERS
N10 mid o2 vss vss nmos_lvt l=20n nfin=2 ; light load on o2
Np11 mid o2 vdd vdd pmos_lvt l=20n nfin=2 ; equal to N10
N12 ck mid vss vss nmos_lvt l=20n nfin=4 ; drives dqs_gate
Np13 ck mid vdd vdd pmos_lvt l=20n nfin=4 ; equal to N12

* WIRE LOADS
Cw_xn xn vss {0.15f*wirescale}
Cw_xp xp vss {0.15f*wirescale}
Cw_tail tail vss {0.15f*wirescale}
Cw_t2 t2 vss {0.15f*wirescale}
Cw_dm dm vss {0.15f*wirescale}
Cw_o2 o2 vss {0.15f*wirescale}
Cw_mid mid vss {0.15f*wirescale}
Cw_ck ck vss {0.15f*wirescale}
.ends
