.subckt spine_rep a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=16 ; drives 27.5 um of M7 and the next inverter
Np2 y a vdd vdd pmos_lvt l=20n nfin=18 ; two fins more than N1 for equal edges at tt

* WIRE LOADS
Cw_y y vss {0.15f*wirescale}
.ends
