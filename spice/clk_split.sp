.subckt clk_split a clk clkb vdd vss

* TRUE PHASE
N1 ta a vss vss nmos_lvt l=20n nfin=3 ; predriver
Np2 ta a vdd vdd pmos_lvt l=20n nfin=3 ; equal to N1
N3 clk ta vss vss nmos_lvt l=20n nfin=6 ; weak pull-down, see the duty note
Np4 clk ta vdd vdd pmos_lvt l=20n nfin=8 ; two sampler clocks and a flip-flop clock

* COMPLEMENT PHASE
* The always-on pass gate stands in for the predriver delay of the true phase.
N5 a vdd ca vss nmos_lvt l=20n nfin=2 ; pass gate, two fins to match the predriver's delay, see PHASE
Np6 a vss ca vdd pmos_lvt l=20n nfin=2 ; pass gate, as N5
N7 clkb ca vss vss nmos_lvt l=20n nfin=7 ; one fin short of Np4, see the duty note
Np8 clkb ca vdd vdd pmos_lvt l=20n nfin=5 ; weak pull-up, see the duty note

* DUTY
* At code 0 the delay line leaves its output high about 1.7 ps short of half a period at
* ss_hot, and its loads move that by -2 to +2.4 ps over the code, since a loaded dly_cell
* slows one edge and a loaded dly_cellp the other. The skewed output stages lengthen clk's
* high time by about 1.8 ps and shorten clkb's by 1.6 ps at ss_hot (1.5 and 1.4 ps at
* ff_cold), which centres both phases over code, corner and wire load.

* PHASE
* clkb must rise half a period after clk. With three-fin pass gates the complement phase ran
* ahead of the true phase by 0.6 to 5.0 ps over the code at ss_hot (1.9 to 6.1 ps with doubled
* wire loads), which placed the odd sampler early against the even one. Two-fin pass gates slow
* both edges of ca by about 1.8 ps, which leaves -3.3 to +1.1 ps at ss_hot (-4.1 to +0.1 ps
* doubled) and within 1.9 ps at the other corners, with the duty error still within 2.8 ps. The
* spread over the code is the delay line's own duty, which this stage cannot follow.

* WIRE LOADS
Cw_ta ta vss {0.15f*wirescale}
Cw_ca ca vss {0.15f*wirescale}
Cw_clk clk vss {0.15f*wirescale}
Cw_clkb clkb vss {0.15f*wirescale}
.ends
