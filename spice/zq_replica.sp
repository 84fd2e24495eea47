.subckt zq_replica zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5
+ en phase rzq pd_node sense vref_zq vdd vss

* PULL-UP CODE
* The pull-up segments take their code active low.
Ncn0 zqn0 zqpu0 vss vss nmos_lvt l=20n nfin=2               ; sets the gates of both pull-up copies within a word clock
Ncp0 zqn0 zqpu0 vdd vdd pmos_lvt l=20n nfin=2               ; as Ncn0
Ncn1 zqn1 zqpu1 vss vss nmos_lvt l=20n nfin=2               ; as Ncn0
Ncp1 zqn1 zqpu1 vdd vdd pmos_lvt l=20n nfin=2               ; as Ncn0
Ncn2 zqn2 zqpu2 vss vss nmos_lvt l=20n nfin=2               ; as Ncn0
Ncp2 zqn2 zqpu2 vdd vdd pmos_lvt l=20n nfin=2               ; as Ncn0
Ncn3 zqn3 zqpu3 vss vss nmos_lvt l=20n nfin=2               ; as Ncn0
Ncp3 zqn3 zqpu3 vdd vdd pmos_lvt l=20n nfin=2               ; as Ncn0
Ncn4 zqn4 zqpu4 vss vss nmos_lvt l=20n nfin=2               ; as Ncn0
Ncp4 zqn4 zqpu4 vdd vdd pmos_lvt l=20n nfin=2               ; as Ncn0
Ncn5 zqn5 zqpu5 vss vss nmos_lvt l=20n nfin=2               ; as Ncn0
Ncp5 zqn5 zqpu5 vdd vdd pmos_lvt l=20n nfin=2               ; as Ncn0

* PHASE DECODE
* Phase 0 enables the pull-up on the rzq pin, phase 1 the pull-up copy and the pull-down.
Npbn phaseb phase vss vss nmos_lvt l=20n nfin=1             ; static, smallest
Npbp phaseb phase vdd vdd pmos_lvt l=20n nfin=1             ; static, smallest
Nebn enb en vss vss nmos_lvt l=20n nfin=1                   ; static, smallest
Nebp enb en vdd vdd pmos_lvt l=20n nfin=1                   ; static, smallest
Nu0p en_up_n en vdd vdd pmos_lvt l=20n nfin=2               ; NAND2 of en and phaseb, drives the enable gates of one segment
Nu1p en_up_n phaseb vdd vdd pmos_lvt l=20n nfin=2           ; as Nu0p
Nu0n en_up_n en nu vss nmos_lvt l=20n nfin=2                ; stack of two
Nu1n nu phaseb vss vss nmos_lvt l=20n nfin=2                ; as Nu0n
Nd0p en_copy_n en vdd vdd pmos_lvt l=20n nfin=2             ; NAND2 of en and phase for the pull-up copy
Nd1p en_copy_n phase vdd vdd pmos_lvt l=20n nfin=2          ; as Nd0p
Nd0n en_copy_n en nd vss nmos_lvt l=20n nfin=2              ; stack of two
Nd1n nd phase vss vss nmos_lvt l=20n nfin=2                 ; as Nd0n
Nodn oe_pd en_copy_n vss vss nmos_lvt l=20n nfin=1          ; pull-down output enable, one small pre-driver input
Nodp oe_pd en_copy_n vdd vdd pmos_lvt l=20n nfin=1          ; as Nodn

* REPLICA SEGMENTS
* The pull-down's data input is tied low, so the segment's own pre-driver turns its legs on
* whenever oe_pd is high, exactly as in drv_pod.
xpu en_up_n zqn0 zqn1 zqn2 zqn3 zqn4 zqn5 rzq vdd vss odt_segment
xcopy en_copy_n zqn0 zqn1 zqn2 zqn3 zqn4 zqn5 pd_node vdd vss odt_segment
xpd vss oe_pd zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 pd_node vdd vss drv_segment

* SENSE SELECT
Nsu_n sense phaseb rzq vss nmos_lvt l=20n nfin=4            ; rzq to the comparator in phase 0, settles its 100 fF input within a clock phase
Nsu_p sense phase rzq vdd pmos_lvt l=20n nfin=4             ; as Nsu_n
Nsd_n sense phase pd_node vss nmos_lvt l=20n nfin=4         ; pd_node to the comparator in phase 1
Nsd_p sense phaseb pd_node vdd pmos_lvt l=20n nfin=4        ; as Nsd_n

* REFERENCE DIVIDER
* 3.5 uA while en is high. Both switches carry 8 fins, so their few hundred ohms stay under
* 0.2 % of each leg and the midpoint stays within 1 mV of VDD/2. The capacitors are split
* between the rails, so supply steps move the reference by half as the replica nodes move.
Ndtop dt enb vdd vdd pmos_lvt l=20n nfin=8                  ; top switch
Rdtop dt vref_zq {100k*rscale}
Rdbot vref_zq db {100k*rscale}
Ndbot db en vss vss nmos_lvt l=20n nfin=8                   ; bottom switch
Cdtop vdd vref_zq {100f*cscale}                             ; 10 ns with the divider, holds the reference against comparator kickback
Cdbot vref_zq vss {100f*cscale}                             ; as Cdtop

* WIRE LOADS
Cw1 zqn0 vss {0.15f*wirescale}
Cw2 zqn1 vss {0.15f*wirescale}
Cw3 zqn2 vss {0.15f*wirescale}
Cw4 zqn3 vss {0.15f*wirescale}
Cw5 zqn4 vss {0.15f*wirescale}
Cw6 zqn5 vss {0.15f*wirescale}
Cw7 phaseb vss {0.15f*wirescale}
Cw8 enb vss {0.15f*wirescale}
Cw9 en_up_n vss {0.15f*wirescale}
Cw10 en_copy_n vss {0.15f*wirescale}
Cw11 nu vss {0.15f*wirescale}
Cw12 nd vss {0.15f*wirescale}
Cw13 oe_pd vss {0.15f*wirescale}
Cw14 rzq vss {0.15f*wirescale}
Cw15 pd_node vss {0.15f*wirescale}
Cw16 sense vss {0.15f*wirescale}
Cw17 dt vss {0.15f*wirescale}
Cw18 db vss {0.15f*wirescale}
Cw19 vref_zq vss {0.15f*wirescale}
.ends
