.subckt dqs_gate ck gate ckg vdd vss

* NAND
* A plain AND cannot make a runt while ck is low, and the gate only moves in the static
* preamble or postamble where ck is low.
N1 nand ck stack vss nmos_lvt l=20n nfin=4 ; two-high stack, twice the pull-up
N2 stack gate vss vss nmos_lvt l=20n nfin=4 ; equal to N1
Np3 nand ck vdd vdd pmos_lvt l=20n nfin=2 ; matches the stack strength
Np4 nand gate vdd vdd pmos_lvt l=20n nfin=2 ; equal to Np3

* OUTPUT
N5 ckg nand vss vss nmos_lvt l=20n nfin=4 ; drives the first spine repeater
Np6 ckg nand vdd vdd pmos_lvt l=20n nfin=4 ; equal to N5

* WIRE LOADS
Cw_nand nand vss {0.15f*wirescale}
Cw_stack stack vss {0.15f*wirescale}
Cw_ckg ckg vss {0.15f*wirescale}
.ends
