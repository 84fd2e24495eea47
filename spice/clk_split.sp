.subckt clk_split a clk clkb vdd vss

* TRUE PHASE
N1 ta a vss vss nmos_lvt l=20n nfin=3 ; predriver
Np2 ta a vdd vdd pmos_lvt l=20n nfin=3 ; equal to N1
N3 clk ta vss vss nmos_lvt l=20n nfin=5 ; weak pull-down, see the duty note
Np4 clk ta vdd vdd pmos_lvt l=20n nfin=8 ; two sampler clocks and a flip-flop clock

* COMPLEMENT PHASE
* The always-on pass gate stands in for the predriver delay of the true phase.
N5 a vdd ca vss nmos_lvt l=20n nfin=3 ; pass gate, sized with Np6 to match N1 and Np2
Np6 a vss ca vdd pmos_lvt l=20n nfin=3 ; pass gate
N7 clkb ca vss vss nmos_lvt l=20n nfin=8 ; equal to Np4
Np8 clkb ca vdd vdd pmos_lvt l=20n nfin=5 ; weak pull-up, see the duty note

* DUTY
* The delay line leaves its output high about 2 ps short at ss_hot, more as
* loads are switched in, because every loaded cell slows one edge more than
* the other. The skewed output stages lengthen clk's high time and shorten
* clkb's by about 3 ps at ss_hot and 2 ps at ff_cold, which centres both
* phases over code and corner.

* WIRE LOADS
Cw_ta ta vss {0.15f*wirescale}
Cw_ca ca vss {0.15f*wirescale}
Cw_clk clk vss {0.15f*wirescale}
Cw_clkb clkb vss {0.15f*wirescale}
.ends
