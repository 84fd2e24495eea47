.subckt dly_cellp a y fine_n coarse_n vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 $ as dly_cell
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ as dly_cell
Cy y vss {0.15f*wirescale}

* The line places this cell where its output idles high. The switches tie the
* plates to vdd, so leakage holds an off plate at the output's idle level.
* With an NMOS switch here the first falling edge after idle pulled the plate
* below vss and the off switch conducted.

* FINE LOAD, ONE UNIT
Cf y xf {0.39f*cscale}
Cxf xf vss {0.15f*wirescale}
Nf xf fine_n vdd vdd pmos_lvt l=20n nfin=3 $ active low, as Nf of dly_cell

* COARSE LOAD, FOUR UNITS
Cc y xc {1.25f*cscale}
Cxc xc vss {0.15f*wirescale}
Nc xc coarse_n vdd vdd pmos_lvt l=20n nfin=8 $ active low, as Nc of dly_cell
.ends
