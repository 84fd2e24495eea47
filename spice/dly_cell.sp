.subckt dly_cell a y fine coarse vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 $ two fins give the 2.8 ps unit step with half-femtofarad units
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ same fins as the NMOS for equal rise and fall
Cy y vss {0.15f*wirescale}

* An off switch leaves its plate floating. After a long idle the first edge
* that pulls the plate below ground turns the off switch on, so the first
* strobe pulse after idle leaves the line narrower than the rest.

* FINE LOAD, ONE UNIT
Cf y xf {0.39f*cscale}
Cxf xf vss {0.15f*wirescale}
Nf xf fine vss vss nmos_lvt l=20n nfin=1 $ bottom-plate switch, full gate drive on both edges

* COARSE LOAD, FOUR UNITS
Cc y xc {1.50f*cscale}
Cxc xc vss {0.15f*wirescale}
Nc xc coarse vss vss nmos_lvt l=20n nfin=2 $ switch RC stays under 5 % of the node edge
.ends
