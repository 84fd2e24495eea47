.subckt rx_sampler inp inn clk trim0 trim1 trim2 trim3 trim4 q qb vdd vss

* LATCH CORE
Ntail tail clk vss vss nmos_lvt l=20n nfin=8                ; q settles within 50 ps at 1 mV, well inside the 125 ps phase
Ninp xp inp tail vss nmos_lvt l=20n nfin=4                  ; input pair gate load agreed with the preamplifier
Ninn xn inn tail vss nmos_lvt l=20n nfin=4                  ; matched to Ninp
Nlatp outn outp xp vss nmos_lvt l=20n nfin=3                ; cross-coupled pair, regeneration speed
Nlatn outp outn xn vss nmos_lvt l=20n nfin=3                ; matched to Nlatp
Nplatp outn outp vdd vdd pmos_lvt l=20n nfin=2              ; cross-coupled load, restores the losing side to vdd
Nplatn outp outn vdd vdd pmos_lvt l=20n nfin=2              ; matched to Nplatp

* PRECHARGE
* The integrating nodes are only equalized. They charge through the cross-coupled NMOS to about
* vdd - Vt, and the equalizer removes what the last decision left between them.
Nppreo1 outn clk vdd vdd pmos_lvt l=20n nfin=2              ; resets the output within the low phase
Nppreo2 outp clk vdd vdd pmos_lvt l=20n nfin=2              ; matched to Nppreo1
Npeq xp clk xn vdd pmos_lvt l=20n nfin=1                    ; equalizer, one device in place of two precharge devices

* OFFSET TRIM
* Two small devices beside the input pair take current from one integrating node or the other.
* Their gates sit on resistor dividers, one driven by the trim bits and one by their complements,
* so the gate difference is 2 (code - 16) steps, exactly zero at code 16 and ratiometric to vdd.
* Moving both gates in opposite directions cancels the square-law term, so the step stays even
* over the code. With one gate fixed the step changed by 2x from one end to the other. A current
* trim was chosen over switched capacitors because the wire load on every switched node leaves
* most of a capacitor in circuit when its switch is off.
Ntrima xn vtrima tail vss nmos_lvt l=20n nfin=1             ; smallest device keeps the trim gain low
Ntrimb xp vtrimb tail vss nmos_lvt l=20n nfin=1             ; matched to Ntrima
Ninv0 tbar0 trim0 vss vss nmos_lvt l=20n nfin=1             ; static complement, smallest
Npinv0 tbar0 trim0 vdd vdd pmos_lvt l=20n nfin=1            ; static complement, smallest
Ninv1 tbar1 trim1 vss vss nmos_lvt l=20n nfin=1             ; as Ninv0
Npinv1 tbar1 trim1 vdd vdd pmos_lvt l=20n nfin=1            ; as Npinv0
Ninv2 tbar2 trim2 vss vss nmos_lvt l=20n nfin=1             ; as Ninv0
Npinv2 tbar2 trim2 vdd vdd pmos_lvt l=20n nfin=1            ; as Npinv0
Ninv3 tbar3 trim3 vss vss nmos_lvt l=20n nfin=1             ; as Ninv0
Npinv3 tbar3 trim3 vdd vdd pmos_lvt l=20n nfin=1            ; as Npinv0
Ninv4 tbar4 trim4 vss vss nmos_lvt l=20n nfin=1             ; as Ninv0
Npinv4 tbar4 trim4 vdd vdd pmos_lvt l=20n nfin=1            ; as Npinv0

* TRIM DIVIDERS
* Unit 21 Mohm, binary weights. The fixed legs put both gates at 0.857 vdd for code 16. There the
* trim devices are in strong inversion, and the step changed least over the corners (at 0.645 vdd
* it spread by 1.3x). The dividers draw about 1.3 uA.
Ra0 trim0 vtrima {21meg*rscale}
Ra1 trim1 vtrima {10.5meg*rscale}
Ra2 trim2 vtrima {5.25meg*rscale}
Ra3 trim3 vtrima {2.625meg*rscale}
Ra4 trim4 vtrima {1.3125meg*rscale}
Rah vdd vtrima {171.4k*rscale}
Ral vtrima vss {2.593meg*rscale}
Rb0 tbar0 vtrimb {21meg*rscale}
Rb1 tbar1 vtrimb {10.5meg*rscale}
Rb2 tbar2 vtrimb {5.25meg*rscale}
Rb3 tbar3 vtrimb {2.625meg*rscale}
Rb4 tbar4 vtrimb {1.3125meg*rscale}
Rbh vdd vtrimb {170.0k*rscale}                                ; one unit more than Rah, so code 16 balances
Rbl vtrimb vss {2.958meg*rscale}                              ; one unit less than Ral
Cda vtrima vss {5f*cscale}                                  ; holds the trim gate against kickback
Cdb vtrimb vss {5f*cscale}

* SR LATCH
* The latch outputs drive the bottom device of each NAND stack, so their gate load does not
* depend on the stored state and the previous decision leaves no offset behind.
Npq1 q outn vdd vdd pmos_lvt l=20n nfin=1                   ; small load on the latch output
Npq2 q qb vdd vdd pmos_lvt l=20n nfin=1                     ; holds q high through precharge
Nnq1 q qb nq vss nmos_lvt l=20n nfin=2                      ; stack of two drives the flop input
Nnq2 nq outn vss vss nmos_lvt l=20n nfin=2                  ; as Nnq1
Npqb1 qb outp vdd vdd pmos_lvt l=20n nfin=1                 ; matched to Npq1
Npqb2 qb q vdd vdd pmos_lvt l=20n nfin=1                    ; matched to Npq2
Nnqb1 qb q nqb vss nmos_lvt l=20n nfin=2                    ; matched to Nnq1
Nnqb2 nqb outp vss vss nmos_lvt l=20n nfin=2                ; matched to Nnq2

* WIRE LOADS
Cw1 tail vss {0.15f*wirescale}
Cw2 xp vss {0.15f*wirescale}
Cw3 xn vss {0.15f*wirescale}
Cw4 outp vss {0.15f*wirescale}
Cw5 outn vss {0.15f*wirescale}
Cw6 vtrima vss {0.15f*wirescale}
Cw7 vtrimb vss {0.15f*wirescale}
Cw8 tbar0 vss {0.15f*wirescale}
Cw9 tbar1 vss {0.15f*wirescale}
Cw10 tbar2 vss {0.15f*wirescale}
Cw11 tbar3 vss {0.15f*wirescale}
Cw12 tbar4 vss {0.15f*wirescale}
Cw13 nq vss {0.15f*wirescale}
Cw14 nqb vss {0.15f*wirescale}
Cw15 q vss {0.15f*wirescale}
Cw16 qb vss {0.15f*wirescale}
.ends
