.subckt drv_segment d oe zq0 zq1 zq2 zq3 zq4 zq5 pad vdd vss segs=1
* segs segments in parallel: every element carries m={segs}, because ngspice does not pass
* an instance's m on to the OSDI devices of a subcircuit.

* PRE-DRIVER
Npre_inp dn d vdd vdd pmos_lvt l=20n nfin=3 m={segs} ; small, d sees about 0.3 fF per segment
Npre_inn dn d vss vss nmos_lvt l=20n nfin=2 m={segs} ; small, d sees about 0.3 fF per segment
Npre_nap gb dn vdd vdd pmos_lvt l=20n nfin=6 m={segs} ; fanout near 4 into the last stage
Npre_nbp gb oe vdd vdd pmos_lvt l=20n nfin=6 m={segs} ; same as the data input
Npre_nan gb dn ns vss nmos_lvt l=20n nfin=8 m={segs} ; stacked, wider for the gb fall that starts the pad fall
Npre_nbn ns oe vss vss nmos_lvt l=20n nfin=8 m={segs} ; stacked with the data input
Npre_gp g gb vdd vdd pmos_lvt l=20n nfin=24 m={segs} ; leg gate rise near 12 ps into 189 data fins
Npre_gn g gb vss vss nmos_lvt l=20n nfin=12 m={segs} ; leg gate fall near 13 ps, releases the pad

* LEGS
* The data switch sits above the code switch, so a released leg hides the wide code switch
* from the pad. This cuts the pad rise through the termination from 21 ps to 15 ps at tt.
Rleg0 pad r0 {7054*rscale} m={segs}
Ndata0 r0 g m0 vss nmos_lvt l=20n nfin=3 m={segs} ; unit data switch, sets the pre-driver load
Ncode0 m0 zq0 vss vss nmos_lvt l=20n nfin=8 m={segs} ; static and wide, so the resistor keeps 73 % of the leg
Rleg1 pad r1 {3527*rscale} m={segs}
Ndata1 r1 g m1 vss nmos_lvt l=20n nfin=6 m={segs} ; 2 x leg 0
Ncode1 m1 zq1 vss vss nmos_lvt l=20n nfin=16 m={segs} ; 2 x leg 0
Rleg2 pad r2 {1763.5*rscale} m={segs}
Ndata2 r2 g m2 vss nmos_lvt l=20n nfin=12 m={segs} ; 4 x leg 0
Ncode2 m2 zq2 vss vss nmos_lvt l=20n nfin=32 m={segs} ; 4 x leg 0
Rleg3 pad r3 {881.75*rscale} m={segs}
Ndata3 r3 g m3 vss nmos_lvt l=20n nfin=24 m={segs} ; 8 x leg 0
Ncode3 m3 zq3 vss vss nmos_lvt l=20n nfin=64 m={segs} ; 8 x leg 0
Rleg4 pad r4 {440.875*rscale} m={segs}
Ndata4 r4 g m4 vss nmos_lvt l=20n nfin=48 m={segs} ; 16 x leg 0
Ncode4 m4 zq4 vss vss nmos_lvt l=20n nfin=128 m={segs} ; 16 x leg 0
Rleg5 pad r5 {220.4375*rscale} m={segs}
Ndata5 r5 g m5 vss nmos_lvt l=20n nfin=96 m={segs} ; 32 x leg 0
Ncode5 m5 zq5 vss vss nmos_lvt l=20n nfin=256 m={segs} ; 32 x leg 0

* WIRE LOADS
Cw_dn dn vss {0.15f*wirescale} m={segs}
Cw_gb gb vss {0.15f*wirescale} m={segs}
Cw_ns ns vss {0.15f*wirescale} m={segs}
Cw_g g vss {0.15f*wirescale} m={segs}
Cw_r0 r0 vss {0.15f*wirescale} m={segs}
Cw_r1 r1 vss {0.15f*wirescale} m={segs}
Cw_r2 r2 vss {0.15f*wirescale} m={segs}
Cw_r3 r3 vss {0.15f*wirescale} m={segs}
Cw_r4 r4 vss {0.15f*wirescale} m={segs}
Cw_r5 r5 vss {0.15f*wirescale} m={segs}
Cw_m0 m0 vss {0.15f*wirescale} m={segs}
Cw_m1 m1 vss {0.15f*wirescale} m={segs}
Cw_m2 m2 vss {0.15f*wirescale} m={segs}
Cw_m3 m3 vss {0.15f*wirescale} m={segs}
Cw_m4 m4 vss {0.15f*wirescale} m={segs}
Cw_m5 m5 vss {0.15f*wirescale} m={segs}
Cw_pad pad vss {0.15f*wirescale} m={segs}
.ends
