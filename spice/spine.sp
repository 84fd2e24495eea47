.subckt spine a t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* Each ladder section is 27.5 um of minimum-width M7 (12.5 Ohm/um, 0.15 fF/um).
* The wire resistors scale with wirescale only, since rscale describes the resistor devices.
* A repeater drives each 55 um segment, so the spine still swings fully at 4 GHz
* with every wire load doubled.

* SEGMENT 0
xrep0 a s00 vdd vss spine_rep
Rs00 s00 s01 {343.75*wirescale}
Rs01 s01 t0 {343.75*wirescale}
Cs00 s00 vss {2.0625f*wirescale}
Cs01 s01 vss {4.125f*wirescale}
Cs02 t0 vss {2.0625f*wirescale}

* SEGMENT 1
xrep1 t0 s10 vdd vss spine_rep
Rs10 s10 s11 {343.75*wirescale}
Rs11 s11 t1 {343.75*wirescale}
Cs10 s10 vss {2.0625f*wirescale}
Cs11 s11 vss {4.125f*wirescale}
Cs12 t1 vss {2.0625f*wirescale}

* SEGMENT 2
xrep2 t1 s20 vdd vss spine_rep
Rs20 s20 s21 {343.75*wirescale}
Rs21 s21 t2 {343.75*wirescale}
Cs20 s20 vss {2.0625f*wirescale}
Cs21 s21 vss {4.125f*wirescale}
Cs22 t2 vss {2.0625f*wirescale}

* SEGMENT 3
xrep3 t2 s30 vdd vss spine_rep
Rs30 s30 s31 {343.75*wirescale}
Rs31 s31 t3 {343.75*wirescale}
Cs30 s30 vss {2.0625f*wirescale}
Cs31 s31 vss {4.125f*wirescale}
Cs32 t3 vss {2.0625f*wirescale}

* SEGMENT 4
xrep4 t3 s40 vdd vss spine_rep
Rs40 s40 s41 {343.75*wirescale}
Rs41 s41 t4 {343.75*wirescale}
Cs40 s40 vss {2.0625f*wirescale}
Cs41 s41 vss {4.125f*wirescale}
Cs42 t4 vss {2.0625f*wirescale}

* SEGMENT 5
xrep5 t4 s50 vdd vss spine_rep
Rs50 s50 s51 {343.75*wirescale}
Rs51 s51 t5 {343.75*wirescale}
Cs50 s50 vss {2.0625f*wirescale}
Cs51 s51 vss {4.125f*wirescale}
Cs52 t5 vss {2.0625f*wirescale}

* SEGMENT 6
xrep6 t5 s60 vdd vss spine_rep
Rs60 s60 s61 {343.75*wirescale}
Rs61 s61 t6 {343.75*wirescale}
Cs60 s60 vss {2.0625f*wirescale}
Cs61 s61 vss {4.125f*wirescale}
Cs62 t6 vss {2.0625f*wirescale}

* SEGMENT 7
xrep7 t6 s70 vdd vss spine_rep
Rs70 s70 s71 {343.75*wirescale}
Rs71 s71 t7 {343.75*wirescale}
Cs70 s70 vss {2.0625f*wirescale}
Cs71 s71 vss {4.125f*wirescale}
Cs72 t7 vss {2.0625f*wirescale}
.ends
