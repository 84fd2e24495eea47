.subckt odt_segment en_n zq_n0 zq_n1 zq_n2 zq_n3 zq_n4 zq_n5 pad vdd vss

* LEGS
Nen0 e0 en_n vdd vdd pmos_lvt l=20n nfin=6 ; unit leg, the pair leaves 74 % of the leg to the resistor
Ncode0 r0 zq_n0 e0 vdd pmos_lvt l=20n nfin=6 ; unit leg, same as the enable switch
Rleg0 r0 pad {7070*rscale}
Nen1 e1 en_n vdd vdd pmos_lvt l=20n nfin=12 ; 2 x leg 0
Ncode1 r1 zq_n1 e1 vdd pmos_lvt l=20n nfin=12 ; 2 x leg 0
Rleg1 r1 pad {3535*rscale}
Nen2 e2 en_n vdd vdd pmos_lvt l=20n nfin=24 ; 4 x leg 0
Ncode2 r2 zq_n2 e2 vdd pmos_lvt l=20n nfin=24 ; 4 x leg 0
Rleg2 r2 pad {1767.5*rscale}
Nen3 e3 en_n vdd vdd pmos_lvt l=20n nfin=48 ; 8 x leg 0
Ncode3 r3 zq_n3 e3 vdd pmos_lvt l=20n nfin=48 ; 8 x leg 0
Rleg3 r3 pad {883.75*rscale}
Nen4 e4 en_n vdd vdd pmos_lvt l=20n nfin=96 ; 16 x leg 0
Ncode4 r4 zq_n4 e4 vdd pmos_lvt l=20n nfin=96 ; 16 x leg 0
Rleg4 r4 pad {441.875*rscale}
Nen5 e5 en_n vdd vdd pmos_lvt l=20n nfin=192 ; 32 x leg 0
Ncode5 r5 zq_n5 e5 vdd pmos_lvt l=20n nfin=192 ; 32 x leg 0
Rleg5 r5 pad {220.9375*rscale}

* WIRE LOADS
Cw_e0 e0 vss {0.15f*wirescale}
Cw_e1 e1 vss {0.15f*wirescale}
Cw_e2 e2 vss {0.15f*wirescale}
Cw_e3 e3 vss {0.15f*wirescale}
Cw_e4 e4 vss {0.15f*wirescale}
Cw_e5 e5 vss {0.15f*wirescale}
Cw_r0 r0 vss {0.15f*wirescale}
Cw_r1 r1 vss {0.15f*wirescale}
Cw_r2 r2 vss {0.15f*wirescale}
Cw_r3 r3 vss {0.15f*wirescale}
Cw_r4 r4 vss {0.15f*wirescale}
Cw_r5 r5 vss {0.15f*wirescale}
Cw_pad pad vss {0.15f*wirescale}
.ends
