.subckt rx_sampler inp inn clk trim0 trim1 trim2 trim3 trim4 trim5
+ trim6 q qb vdd vss
.ends rx_sampler
