.subckt rx_sampler inp inn clk q qb vdd vss
.ends
