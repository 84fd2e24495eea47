.subckt ser_mux8 d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck2 ck4 q vdd vss

* CLOCK PHASES
Xbuf2 ck2 ck2p ck2n vdd vss ser_clkbuf
Xbuf4 ck4 ck4p ck4n vdd vss ser_clkbuf

* QUADRATURE CLOCKS
* Each stage switches a quarter period away from the edges that launch its inputs, so no latch or mux window closes
* on a changing input. qc1 is ck1 sampled on the falling edge of ck2 (high from 250 to 750 ps of the 1 ns cycle),
* and qc2 is ck2 sampled on the falling edge of ck4 (high from 125 to 375 ps of the 500 ps cycle).
Xqc1m ck1 ck2p ck2n qc1m vdd vss ser_latch
Xqc1s qc1m ck2n ck2p qc1 vdd vss ser_latch
Xbufq1 qc1 qc1p qc1n vdd vss ser_clkbuf
Xqc2m ck2 ck4p ck4n qc2m vdd vss ser_latch
Xqc2s qc2m ck4n ck4p qc2 vdd vss ser_latch
Xbufq2 qc2 qc2p qc2n vdd vss ser_clkbuf

* STAGE 1, 1 GHZ
* The a input goes out while qc1 is high, and the b input is held by its latch for the low half.
Xhold4 d4 qc1p qc1n h4 vdd vss ser_latch
Xhold6 d6 qc1p qc1n h6 vdd vss ser_latch
Xhold5 d5 qc1p qc1n h5 vdd vss ser_latch
Xhold7 d7 qc1p qc1n h7 vdd vss ser_latch
Xmux04 d0 h4 qc1p qc1n s04 vdd vss ser_mux2
Xmux26 d2 h6 qc1p qc1n s26 vdd vss ser_mux2
Xmux15 d1 h5 qc1p qc1n s15 vdd vss ser_mux2
Xmux37 d3 h7 qc1p qc1n s37 vdd vss ser_mux2

* STAGE 2, 2 GHZ
* The inputs change half-way through qc2 high, so a goes out while qc2 is low and b waits in its latch.
Xhold26 s26 qc2n qc2p h26 vdd vss ser_latch
Xhold37 s37 qc2n qc2p h37 vdd vss ser_latch
Xmuxeven s04 h26 qc2n qc2p even vdd vss ser_mux2
Xmuxodd s15 h37 qc2n qc2p odd vdd vss ser_mux2

* STAGE 3, 4 GHZ
* Both inputs change on the falling edge of ck4 and are caught on its rising edge. The odd stream waits one more
* half cycle in a second latch.
Xholdeven even ck4n ck4p he vdd vss ser_latch
Xholdodd odd ck4n ck4p ho vdd vss ser_latch
Xdelayodd ho ck4p ck4n hod vdd vss ser_latch
Xmuxout he hod ck4p ck4n q vdd vss ser_mux2
.ends
