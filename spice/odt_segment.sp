.subckt odt_segment en_n zq_n0 zq_n1 zq_n2 zq_n3 zq_n4 zq_n5 pad vdd vss segs=1
* segs segments in parallel: every element carries m={segs}, because ngspice does not pass
* an instance's m on to the OSDI devices of a subcircuit.

* LEGS
Nen0 e0 en_n vdd vdd pmos_lvt l=20n nfin=6 m={segs} ; unit leg, the pair leaves 74 % of the leg to the resistor
Ncode0 r0 zq_n0 e0 vdd pmos_lvt l=20n nfin=6 m={segs} ; unit leg, same as the enable switch
Rleg0 r0 pad {7070*rscale} m={segs}
Nen1 e1 en_n vdd vdd pmos_lvt l=20n nfin=12 m={segs} ; 2 x leg 0
Ncode1 r1 zq_n1 e1 vdd pmos_lvt l=20n nfin=12 m={segs} ; 2 x leg 0
Rleg1 r1 pad {3535*rscale} m={segs}
Nen2 e2 en_n vdd vdd pmos_lvt l=20n nfin=24 m={segs} ; 4 x leg 0
Ncode2 r2 zq_n2 e2 vdd pmos_lvt l=20n nfin=24 m={segs} ; 4 x leg 0
Rleg2 r2 pad {1767.5*rscale} m={segs}
Nen3 e3 en_n vdd vdd pmos_lvt l=20n nfin=48 m={segs} ; 8 x leg 0
Ncode3 r3 zq_n3 e3 vdd pmos_lvt l=20n nfin=48 m={segs} ; 8 x leg 0
Rleg3 r3 pad {883.75*rscale} m={segs}
Nen4 e4 en_n vdd vdd pmos_lvt l=20n nfin=96 m={segs} ; 16 x leg 0
Ncode4 r4 zq_n4 e4 vdd pmos_lvt l=20n nfin=96 m={segs} ; 16 x leg 0
Rleg4 r4 pad {441.875*rscale} m={segs}
Nen5 e5 en_n vdd vdd pmos_lvt l=20n nfin=192 m={segs} ; 32 x leg 0
Ncode5 r5 zq_n5 e5 vdd pmos_lvt l=20n nfin=192 m={segs} ; 32 x leg 0
Rleg5 r5 pad {220.9375*rscale} m={segs}

* WIRE LOADS
Cw_e0 e0 vss {0.15f*wirescale} m={segs}
Cw_e1 e1 vss {0.15f*wirescale} m={segs}
Cw_e2 e2 vss {0.15f*wirescale} m={segs}
Cw_e3 e3 vss {0.15f*wirescale} m={segs}
Cw_e4 e4 vss {0.15f*wirescale} m={segs}
Cw_e5 e5 vss {0.15f*wirescale} m={segs}
Cw_r0 r0 vss {0.15f*wirescale} m={segs}
Cw_r1 r1 vss {0.15f*wirescale} m={segs}
Cw_r2 r2 vss {0.15f*wirescale} m={segs}
Cw_r3 r3 vss {0.15f*wirescale} m={segs}
Cw_r4 r4 vss {0.15f*wirescale} m={segs}
Cw_r5 r5 vss {0.15f*wirescale} m={segs}
Cw_pad pad vss {0.15f*wirescale} m={segs}
.ends
