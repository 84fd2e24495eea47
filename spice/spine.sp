.subckt spine a t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* Each ladder section is 27.5 um of minimum-width M7 (12.5 Ohm/um, 0.15 fF/um).
* The wire resistors scale with wirescale only, since rscale describes the resistor devices.

* SEGMENT 0
xrep0 a s00 vdd vss spine_rep
Rs00 s00 s01 {343.75*wirescale}
Rs01 s01 t0 {343.75*wirescale}
Rs02 t0 s03 {343.75*wirescale}
Rs03 s03 t1 {343.75*wirescale}
Cs00 s00 vss {2.0625f*wirescale}
Cs01 s01 vss {4.125f*wirescale}
Cs02 t0 vss {4.125f*wirescale}
Cs03 s03 vss {4.125f*wirescale}
Cs04 t1 vss {2.0625f*wirescale}

* SEGMENT 1
xrep1 t1 s10 vdd vss spine_rep
Rs10 s10 s11 {343.75*wirescale}
Rs11 s11 t2 {343.75*wirescale}
Rs12 t2 s13 {343.75*wirescale}
Rs13 s13 t3 {343.75*wirescale}
Cs10 s10 vss {2.0625f*wirescale}
Cs11 s11 vss {4.125f*wirescale}
Cs12 t2 vss {4.125f*wirescale}
Cs13 s13 vss {4.125f*wirescale}
Cs14 t3 vss {2.0625f*wirescale}

* SEGMENT 2
xrep2 t3 s20 vdd vss spine_rep
Rs20 s20 s21 {343.75*wirescale}
Rs21 s21 t4 {343.75*wirescale}
Rs22 t4 s23 {343.75*wirescale}
Rs23 s23 t5 {343.75*wirescale}
Cs20 s20 vss {2.0625f*wirescale}
Cs21 s21 vss {4.125f*wirescale}
Cs22 t4 vss {4.125f*wirescale}
Cs23 s23 vss {4.125f*wirescale}
Cs24 t5 vss {2.0625f*wirescale}

* SEGMENT 3
xrep3 t5 s30 vdd vss spine_rep
Rs30 s30 s31 {343.75*wirescale}
Rs31 s31 t6 {343.75*wirescale}
Rs32 t6 s33 {343.75*wirescale}
Rs33 s33 t7 {343.75*wirescale}
Cs30 s30 vss {2.0625f*wirescale}
Cs31 s31 vss {4.125f*wirescale}
Cs32 t6 vss {4.125f*wirescale}
Cs33 s33 vss {4.125f*wirescale}
Cs34 t7 vss {2.0625f*wirescale}
.ends
