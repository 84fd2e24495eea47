.subckt dqs_rx dqsp dqsn en ck vdd vss

* CML STAGE
N1 xn dqsp tail vss nmos_lvt l=20n nfin=8 ; steers the whole tail with the 0.39 V POD swing
N2 xp dqsn tail vss nmos_lvt l=20n nfin=8 ; matched to N1
N3 tail en vss vss nmos_lvt l=20n nfin=8 ; self-biased tail, in triode at the POD common mode
R1 vdd xn {2200*rscale}
R2 vdd xp {2200*rscale}

* CONVERTERS
* A five-transistor converter makes its rising output edge through the mirror and its
* falling edge directly, so one converter alone left ck 7.3 ps short of half a period at
* ss_hot behind the channel's strobe edges. Two mirror-image converters give each strobe
* edge one mirrored and one direct path, and the merge below takes the mean of the two.
N4 dm xp t2 vss nmos_lvt l=20n nfin=4 ; converter pair, works at the 0.5 V CML common mode
N5 o2 xn t2 vss nmos_lvt l=20n nfin=4 ; matched to N4
Np6 dm dm vdd vdd pmos_lvt l=20n nfin=4 ; mirror diode, equal to the pair
Np7 o2 dm vdd vdd pmos_lvt l=20n nfin=4 ; mirror output, matched to Np6
N8 t2 en vss vss nmos_lvt l=20n nfin=6 ; converter tail, off with en
Np9 o2 en vdd vdd pmos_lvt l=20n nfin=1 ; holds o2 high when disabled so nothing floats

N4b dmb xn t2b vss nmos_lvt l=20n nfin=4 ; mirror image of N4, its mirror on the other side
N5b o2b xp t2b vss nmos_lvt l=20n nfin=4 ; matched to N4b
Np6b dmb dmb vdd vdd pmos_lvt l=20n nfin=4 ; as Np6
Np7b o2b dmb vdd vdd pmos_lvt l=20n nfin=4 ; as Np7
N8b t2b en vss vss nmos_lvt l=20n nfin=6 ; as N8
N9b o2b en_n vss vss nmos_lvt l=20n nfin=1 ; holds o2b low when disabled, the level that agrees with o2

* ENABLE
N18 en_n en vss vss nmos_lvt l=20n nfin=1 ; static, minimum size
Np19 en_n en vdd vdd pmos_lvt l=20n nfin=1 ; static, minimum size

* MERGE
* The cross-coupled pair is half the strength of the inverters that drive it, so it pulls
* mid and midb together without holding either against its driver.
N10 mid o2 vss vss nmos_lvt l=20n nfin=2 ; light load on o2
Np11 mid o2 vdd vdd pmos_lvt l=20n nfin=2 ; equal to N10
N10b midb o2b vss vss nmos_lvt l=20n nfin=2 ; equal to N10
Np11b midb o2b vdd vdd pmos_lvt l=20n nfin=2 ; equal to Np11
N14 midb mid vss vss nmos_lvt l=20n nfin=1 ; cross-coupled pair, two fins lengthened ck by 1.3 ps at ss_hot
Np15 midb mid vdd vdd pmos_lvt l=20n nfin=1 ; equal to N14
N16 mid midb vss vss nmos_lvt l=20n nfin=1 ; equal to N14
Np17 mid midb vdd vdd pmos_lvt l=20n nfin=1 ; equal to N14

* OUTPUT INVERTERS
N12 ck mid vss vss nmos_lvt l=20n nfin=4 ; drives dqs_gate
Np13 ck mid vdd vdd pmos_lvt l=20n nfin=4 ; equal to N12
N12b ckd midb vss vss nmos_lvt l=20n nfin=4 ; dummy, loads midb as N12 loads mid
Np13b ckd midb vdd vdd pmos_lvt l=20n nfin=4 ; dummy, equal to Np13

* WIRE LOADS
Cw_xn xn vss {0.15f*wirescale}
Cw_xp xp vss {0.15f*wirescale}
Cw_tail tail vss {0.15f*wirescale}
Cw_t2 t2 vss {0.15f*wirescale}
Cw_dm dm vss {0.15f*wirescale}
Cw_o2 o2 vss {0.15f*wirescale}
Cw_t2b t2b vss {0.15f*wirescale}
Cw_dmb dmb vss {0.15f*wirescale}
Cw_o2b o2b vss {0.15f*wirescale}
Cw_en_n en_n vss {0.15f*wirescale}
Cw_mid mid vss {0.15f*wirescale}
Cw_midb midb vss {0.15f*wirescale}
Cw_ck ck vss {0.15f*wirescale}
Cw_ckd ckd vss {0.15f*wirescale}
.ends
