.subckt rx_bias iref en ibias vdd vss

* REFERENCE
* The diode stays connected in idle, so the reference current always has a path. Idle
* current is stopped at the reference source, and this block only releases ibias.
Nref iref iref vss vss nmos_lvt l=20n nfin=12 ; 50 uA, 4.2 uA per fin, the tails copy it 1:25

* ENABLE
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 ; static control
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 ; static control
Npass iref en ibias vss nmos_lvt l=20n nfin=4 ; gate line only, sized to charge 600 tail fins on idle exit
Npull ibias enb vss vss nmos_lvt l=20n nfin=1 ; holds ibias at vss in idle

* WIRE LOADS
Cwire_enb enb vss {0.15f*wirescale}
Cwire_ibias ibias vss {0.15f*wirescale}
.ends rx_bias
