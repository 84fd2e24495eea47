.subckt dly_cell a y fine coarse vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 $ two fins give the unit step with half-femtofarad units
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ same fins as the NMOS for equal rise and fall
Cy y vss {0.15f*wirescale}

* The line places this cell where its output idles low. An off switch leaves
* its plate floating, and leakage pulls the plate to vss, the idle level of the
* output, so the first edge after idle moves the plate within the rails.

* FINE LOAD, ONE UNIT
Cf y xf {0.39f*cscale}
Cxf xf vss {0.15f*wirescale}
Nf xf fine vss vss nmos_lvt l=20n nfin=3 $ switch RC near that of the coarse switch

* COARSE LOAD, FOUR UNITS
Cc y xc {1.25f*cscale}
Cxc xc vss {0.15f*wirescale}
Nc xc coarse vss vss nmos_lvt l=20n nfin=8 $ low switch RC keeps rise and fall equal, see dly_cellp
.ends
