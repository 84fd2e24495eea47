.subckt odt_pu en_n zq_n0 zq_n1 zq_n2 zq_n3 zq_n4 zq_n5 pad vdd vss
xseg0 en_n zq_n0 zq_n1 zq_n2 zq_n3 zq_n4 zq_n5 pad vdd vss odt_segment
xseg1 en_n zq_n0 zq_n1 zq_n2 zq_n3 zq_n4 zq_n5 pad vdd vss odt_segment
xseg2 en_n zq_n0 zq_n1 zq_n2 zq_n3 zq_n4 zq_n5 pad vdd vss odt_segment
xseg3 en_n zq_n0 zq_n1 zq_n2 zq_n3 zq_n4 zq_n5 pad vdd vss odt_segment
.ends
