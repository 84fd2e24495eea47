.subckt ser_latch d ck ckb q vdd vss

* INPUT PASS GATE
Nin_n d ck x vss nmos_lvt l=20n nfin=1 ; x carries one small inverter, one fin writes it in a few ps
Nin_p d ckb x vdd pmos_lvt l=20n nfin=1 ; pairs with Nin_n for a full swing on x

* FORWARD PATH
Nfw1_n xb x vss vss nmos_lvt l=20n nfin=1 ; minimum, keeps x light
Nfw1_p xb x vdd vdd pmos_lvt l=20n nfin=1 ; minimum, keeps x light
Nfw2_n q xb vss vss nmos_lvt l=20n nfin=2 ; drives the keeper and one mux or latch input
Nfw2_p q xb vdd vdd pmos_lvt l=20n nfin=2 ; same drive as Nfw2_n, as in the kit inverters

* KEEPER
Nkp_n q ckb x vss nmos_lvt l=20n nfin=1 ; only holds x while the latch is closed
Nkp_p q ck x vdd pmos_lvt l=20n nfin=1 ; only holds x while the latch is closed

Cx x vss {0.15f*wirescale}
Cxb xb vss {0.15f*wirescale}
Cq q vss {0.15f*wirescale}
.ends
