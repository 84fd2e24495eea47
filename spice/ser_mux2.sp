.subckt ser_mux2 a b ck ckb q vdd vss

* SELECT
Na_n a ck m vss nmos_lvt l=20n nfin=2 ; two fins keep the pass resistance below the buffer input delay
Na_p a ckb m vdd pmos_lvt l=20n nfin=2 ; pairs with Na_n for a full swing on m
Nb_n b ckb m vss nmos_lvt l=20n nfin=2 ; same as the a side, so both bits see one delay
Nb_p b ck m vdd pmos_lvt l=20n nfin=2 ; same as the a side

* OUTPUT BUFFER
Nbf1_n mb m vss vss nmos_lvt l=20n nfin=2 ; fanout of 2 into the output stage
Nbf1_p mb m vdd vdd pmos_lvt l=20n nfin=2 ; fanout of 2 into the output stage
Nbf2_n q mb vss vss nmos_lvt l=20n nfin=4 ; the last mux drives five drv_segment inputs (25 fins)
Nbf2_p q mb vdd vdd pmos_lvt l=20n nfin=4 ; same drive as Nbf2_n, keeps rise and fall within 3 ps

Cm m vss {0.15f*wirescale}
Cmb mb vss {0.15f*wirescale}
Cq q vss {0.15f*wirescale}
.ends
