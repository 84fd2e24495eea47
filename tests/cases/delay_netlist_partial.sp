* sign-off netlist that holds the receiver but not the termination or driver segments
.SUBCKT DQS_RX dqsp dqsn en ck vdd vss
R1 ck vss 1k
.ENDS
.subckt dly_cell a y fine coarse vdd vss
R1 a y 1k
.ends
