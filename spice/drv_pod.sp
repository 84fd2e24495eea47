.subckt drv_pod d oe zq0 zq1 zq2 zq3 zq4 zq5 pad vdd vss
xseg0 d oe zq0 zq1 zq2 zq3 zq4 zq5 pad vdd vss drv_segment
xseg1 d oe zq0 zq1 zq2 zq3 zq4 zq5 pad vdd vss drv_segment
xseg2 d oe zq0 zq1 zq2 zq3 zq4 zq5 pad vdd vss drv_segment
xseg3 d oe zq0 zq1 zq2 zq3 zq4 zq5 pad vdd vss drv_segment
xseg4 d oe zq0 zq1 zq2 zq3 zq4 zq5 pad vdd vss drv_segment
.ends
