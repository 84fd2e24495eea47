.subckt drv_pod d oe zq0 zq1 zq2 zq3 zq4 zq5 pad vdd vss
* Five equal segments in parallel, one instance with segs=5 (each element multiplied by m).
xseg d oe zq0 zq1 zq2 zq3 zq4 zq5 pad vdd vss drv_segment segs=5
.ends
