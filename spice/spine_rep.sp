.subckt spine_rep a y vdd vss
N1 mid a vss vss nmos_lvt l=20n nfin=4 ; small input, light load on the wire end
Np2 mid a vdd vdd pmos_lvt l=20n nfin=4 ; equal to N1
N3 y mid vss vss nmos_lvt l=20n nfin=12 ; drives 55 um of M7, a tap and the next repeater
Np4 y mid vdd vdd pmos_lvt l=20n nfin=13 ; one fin more than N3 holds the duty cycle at tt

* WIRE LOADS
Cw_mid mid vss {0.15f*wirescale}
Cw_y y vss {0.15f*wirescale}
.ends
