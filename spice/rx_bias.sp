.subckt rx_bias iref en ibias vdd vss

* REFERENCE
* The diode stays connected in idle, so the reference current always has a path. Idle
* current is stopped at the reference source, and this block only releases ibias.
Nref iref iref vss vss nmos_lvt l=20n nfin=4 ; 5 uA per fin, the tails copy it 1:2

* ENABLE
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 ; static control
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 ; static control
Npass iref en ibias vss nmos_lvt l=20n nfin=1 ; gate line only, no DC current
Npull ibias enb vss vss nmos_lvt l=20n nfin=1 ; holds ibias at vss in idle

* WIRE LOADS
Cwire_enb enb vss {0.15f*wirescale}
Cwire_ibias ibias vss {0.15f*wirescale}
.ends rx_bias
