.subckt odt_pu en_n zq_n0 zq_n1 zq_n2 zq_n3 zq_n4 zq_n5 pad vdd vss
* Four equal segments in parallel, one instance with segs=4 (each element multiplied by m).
xseg en_n zq_n0 zq_n1 zq_n2 zq_n3 zq_n4 zq_n5 pad vdd vss odt_segment segs=4
.ends
