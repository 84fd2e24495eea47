.subckt rx_sampler inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss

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
* A second pair beside the input pair, with its gates at the input common mode plus or minus the
* trim voltage. Both pairs then share one overdrive, so the threshold moves by a fixed fraction of
* the trim voltage at every common mode. With the trim gates on fixed levels the step changed by
* 1.6 to 1.7x between 0.60 and 0.45 V of common mode.
* Code 64 (trim6 alone) is zero, and a larger code raises the threshold. At code 127, q goes high
* only when inp - inn is above the top of the range (+102 mV or more), and at code 0 it goes
* high for any inp - inn above the bottom (-103 mV or less).
Ntrima xn vtrima tail vss nmos_lvt l=20n nfin=3             ; about +-110 mV of range from +-0.1 V on each gate
Ntrimb xp vtrimb tail vss nmos_lvt l=20n nfin=3             ; matched to Ntrima

* TRIM BIT BUFFERS
* Every ladder leg is driven by an inverter of the same size, so each leg carries the same switch
* resistance, whatever the kind of gate that drives the trim port.
Nbar0 tbar0 trim0 vss vss nmos_lvt l=20n nfin=2             ; two fins keep the switch a small part of a ladder leg
Npbar0 tbar0 trim0 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbuf0 tbuf0 tbar0 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbuf0 tbuf0 tbar0 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbar1 tbar1 trim1 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbar1 tbar1 trim1 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbuf1 tbuf1 tbar1 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbuf1 tbuf1 tbar1 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbar2 tbar2 trim2 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbar2 tbar2 trim2 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbuf2 tbuf2 tbar2 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbuf2 tbuf2 tbar2 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbar3 tbar3 trim3 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbar3 tbar3 trim3 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbuf3 tbuf3 tbar3 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbuf3 tbuf3 tbar3 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbar4 tbar4 trim4 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbar4 tbar4 trim4 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbuf4 tbuf4 tbar4 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbuf4 tbuf4 tbar4 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbar5 tbar5 trim5 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbar5 tbar5 trim5 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbuf5 tbuf5 tbar5 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbuf5 tbuf5 tbar5 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbar6 tbar6 trim6 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbar6 tbar6 trim6 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nbuf6 tbuf6 tbar6 vss vss nmos_lvt l=20n nfin=2             ; as Nbar0
Npbuf6 tbuf6 tbar6 vdd vdd pmos_lvt l=20n nfin=2            ; as Nbar0
Nendlow endlow vdd vss vss nmos_lvt l=20n nfin=2            ; end leg of ladder a, same resistance as a buffer
Npendhigh endhigh vss vdd vdd pmos_lvt l=20n nfin=2         ; end leg of ladder b, same resistance as a buffer

* TRIM LADDERS
* R-2R ladders with 200 kOhm legs. Ladder a takes the code and ladder b its complement. The end
* leg of ladder b sits at vdd, which adds one LSB to b, so the two outputs are equal at code 64.
* The series resistors are 101.5 kOhm in place of 100 kOhm to take up the buffer resistance in
* every leg, which otherwise left the 63 to 64 step at 0.4 of the others.
Raend endlow a0 {200k*rscale}
Raleg0 tbuf0 a0 {200k*rscale}
Raser0 a0 a1 {101.5k*rscale}
Raleg1 tbuf1 a1 {200k*rscale}
Raser1 a1 a2 {101.5k*rscale}
Raleg2 tbuf2 a2 {200k*rscale}
Raser2 a2 a3 {101.5k*rscale}
Raleg3 tbuf3 a3 {200k*rscale}
Raser3 a3 a4 {101.5k*rscale}
Raleg4 tbuf4 a4 {200k*rscale}
Raser4 a4 a5 {101.5k*rscale}
Raleg5 tbuf5 a5 {200k*rscale}
Raser5 a5 a6 {101.5k*rscale}
Raleg6 tbuf6 a6 {200k*rscale}
Rbend endhigh b0 {200k*rscale}
Rbleg0 tbar0 b0 {200k*rscale}
Rbser0 b0 b1 {101.5k*rscale}
Rbleg1 tbar1 b1 {200k*rscale}
Rbser1 b1 b2 {101.5k*rscale}
Rbleg2 tbar2 b2 {200k*rscale}
Rbser2 b2 b3 {101.5k*rscale}
Rbleg3 tbar3 b3 {200k*rscale}
Rbser3 b3 b4 {101.5k*rscale}
Rbleg4 tbar4 b4 {200k*rscale}
Rbser4 b4 b5 {101.5k*rscale}
Rbleg5 tbar5 b5 {200k*rscale}
Rbser5 b5 b6 {101.5k*rscale}
Rbleg6 tbar6 b6 {200k*rscale}

* TRIM GATES
* Each gate node sums the input common mode (two 200 kOhm, 100 kOhm together) and a ladder output
* (100 kOhm ladder plus 145 kOhm), so it sits at 0.71 of the common mode plus 0.29 of the ladder
* voltage. Each pair of resistors to inp and inn is a 400 kOhm differential load and draws no
* differential current, so the preamplifier's gain and offset are unchanged.
Raout a6 vtrima {145k*rscale}
Rapos inp vtrima {200k*rscale}
Raneg inn vtrima {200k*rscale}
Cahold vtrima vss {5f*cscale}                               ; holds the trim gate against kickback
Rbout b6 vtrimb {145k*rscale}
Rbpos inp vtrimb {200k*rscale}
Rbneg inn vtrimb {200k*rscale}
Cbhold vtrimb vss {5f*cscale}                               ; matched to Cahold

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
Cw13 tbar5 vss {0.15f*wirescale}
Cw14 tbar6 vss {0.15f*wirescale}
Cw15 tbuf0 vss {0.15f*wirescale}
Cw16 tbuf1 vss {0.15f*wirescale}
Cw17 tbuf2 vss {0.15f*wirescale}
Cw18 tbuf3 vss {0.15f*wirescale}
Cw19 tbuf4 vss {0.15f*wirescale}
Cw20 tbuf5 vss {0.15f*wirescale}
Cw21 tbuf6 vss {0.15f*wirescale}
Cw22 endlow vss {0.15f*wirescale}
Cw23 endhigh vss {0.15f*wirescale}
Cw24 a0 vss {0.15f*wirescale}
Cw25 a1 vss {0.15f*wirescale}
Cw26 a2 vss {0.15f*wirescale}
Cw27 a3 vss {0.15f*wirescale}
Cw28 a4 vss {0.15f*wirescale}
Cw29 a5 vss {0.15f*wirescale}
Cw30 a6 vss {0.15f*wirescale}
Cw31 b0 vss {0.15f*wirescale}
Cw32 b1 vss {0.15f*wirescale}
Cw33 b2 vss {0.15f*wirescale}
Cw34 b3 vss {0.15f*wirescale}
Cw35 b4 vss {0.15f*wirescale}
Cw36 b5 vss {0.15f*wirescale}
Cw37 b6 vss {0.15f*wirescale}
Cw38 nq vss {0.15f*wirescale}
Cw39 nqb vss {0.15f*wirescale}
Cw40 q vss {0.15f*wirescale}
Cw41 qb vss {0.15f*wirescale}
.ends
