.subckt zq_cmp inp inn swap clk q vdd vss dvt=0

* SWAP CONTROL
Nswn swapb swap vss vss nmos_lvt l=20n nfin=1               ; static, smallest
Nswp swapb swap vdd vdd pmos_lvt l=20n nfin=1               ; static, smallest

* INPUT SWAP
* Transmission gates exchange the inputs ahead of the pair, so the pair's own offset
* changes sign with swap while the replica and reference see the same load either way.
Nta_n ina swapb inp vss nmos_lvt l=20n nfin=2               ; inp to side a, passes 0.35 V with both halves on
Nta_p ina swap inp vdd pmos_lvt l=20n nfin=2                ; as Nta_n
Ntb_n ina swap inn vss nmos_lvt l=20n nfin=2                ; inn to side a
Ntb_p ina swapb inn vdd pmos_lvt l=20n nfin=2               ; as Ntb_n
Ntc_n inb swapb inn vss nmos_lvt l=20n nfin=2               ; inn to side b
Ntc_p inb swap inn vdd pmos_lvt l=20n nfin=2                ; as Ntc_n
Ntd_n inb swap inp vss nmos_lvt l=20n nfin=2                ; inp to side b
Ntd_p inb swapb inp vdd pmos_lvt l=20n nfin=2               ; as Ntd_n

* KICKBACK
* The pair's kickback reaches both inputs through the swap gates. Without these capacitors
* a 2-fin pass gate in front of inp, against 200 fF on the reference, moved both trip points
* by +7.5 mV at tt, and the swap cannot cancel a shift that follows the input rather than
* the device. Equal capacitors on both inputs make the decision independent of the source.
Cinp_t inp vdd {50f*cscale}
Cinp_b inp vss {50f*cscale}
Cinn_t inn vdd {50f*cscale}
Cinn_b inn vss {50f*cscale}

* LATCH CORE
* The pair sits near VDD/2, so it integrates in weak inversion at the slow corner. The 2 ns
* evaluation phase of a 250 MHz clock leaves ample time to regenerate.
Ntail tail clk vss vss nmos_lvt l=20n nfin=4                ; resolves 0.25 mV within the 2 ns high phase at every corner
Nina xa ina tail vss nmos_lvt l=20n nfin=4 delvtrand={dvt}  ; small load on the divider; dvt carries the pair offset
Ninb xb inb tail vss nmos_lvt l=20n nfin=4                  ; matched to Nina
Nlata outb outa xa vss nmos_lvt l=20n nfin=2                ; cross-coupled pair
Nlatb outa outb xb vss nmos_lvt l=20n nfin=2                ; matched to Nlata
Nplata outb outa vdd vdd pmos_lvt l=20n nfin=2              ; cross-coupled load
Nplatb outa outb vdd vdd pmos_lvt l=20n nfin=2              ; matched to Nplata

* PRECHARGE
* All four nodes are reset to vdd, so no charge from the last decision is left on the
* integrating nodes and successive decisions of a search are independent.
Npra outa clk vdd vdd pmos_lvt l=20n nfin=1                 ; resets within the 2 ns low phase
Nprb outb clk vdd vdd pmos_lvt l=20n nfin=1                 ; matched to Npra
Nprxa xa clk vdd vdd pmos_lvt l=20n nfin=1                  ; as Npra
Nprxb xb clk vdd vdd pmos_lvt l=20n nfin=1                  ; matched to Nprxa

* SR LATCH
Npr1 r outb vdd vdd pmos_lvt l=20n nfin=1                   ; r set when side a wins
Npr2 r rb vdd vdd pmos_lvt l=20n nfin=1                     ; holds r through precharge
Nnr1 r rb nr vss nmos_lvt l=20n nfin=2                      ; stack of two
Nnr2 nr outb vss vss nmos_lvt l=20n nfin=2                  ; as Nnr1
Nprb1 rb outa vdd vdd pmos_lvt l=20n nfin=1                 ; matched to Npr1
Nprb2 rb r vdd vdd pmos_lvt l=20n nfin=1                    ; matched to Npr2
Nnrb1 rb r nrb vss nmos_lvt l=20n nfin=2                    ; matched to Nnr1
Nnrb2 nrb outa vss vss nmos_lvt l=20n nfin=2                ; matched to Nnr2

* OUTPUT SWAP
* With swap set the latch decided inn against inp, so the complement is taken.
Nmo_n m swapb rb vss nmos_lvt l=20n nfin=1                  ; rb to m while swap is low
Nmo_p m swap rb vdd pmos_lvt l=20n nfin=1                   ; as Nmo_n
Nms_n m swap r vss nmos_lvt l=20n nfin=1                    ; r to m while swap is high
Nms_p m swapb r vdd pmos_lvt l=20n nfin=1                   ; as Nms_n
Nqn q m vss vss nmos_lvt l=20n nfin=2                       ; drives the logic's flop input and its wire
Nqp q m vdd vdd pmos_lvt l=20n nfin=2                       ; as Nqn

* WIRE LOADS
Cw1 swapb vss {0.15f*wirescale}
Cw2 ina vss {0.15f*wirescale}
Cw3 inb vss {0.15f*wirescale}
Cw4 tail vss {0.15f*wirescale}
Cw5 xa vss {0.15f*wirescale}
Cw6 xb vss {0.15f*wirescale}
Cw7 outa vss {0.15f*wirescale}
Cw8 outb vss {0.15f*wirescale}
Cw9 r vss {0.15f*wirescale}
Cw10 rb vss {0.15f*wirescale}
Cw11 nr vss {0.15f*wirescale}
Cw12 nrb vss {0.15f*wirescale}
Cw13 m vss {0.15f*wirescale}
Cw14 q vss {0.15f*wirescale}
.ends
