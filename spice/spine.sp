.subckt spine a t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* Each ladder section is 13.75 um of minimum-width M7 (12.5 Ohm/um, 0.15 fF/um).
* The wire resistors scale with wirescale only, since rscale describes the resistor devices.
* Every 55 um segment is a pair of equal inverters, each driving half the segment.
* Both stages then see the same load, so the skew between the strobe's rising and
* falling edges cancels within each pair at every corner and wire load.

* SEGMENT 0
xrep0a a h00 vdd vss spine_rep
Rh00 h00 h01 {171.875*wirescale}
Rh01 h01 m0 {171.875*wirescale}
Ch00 h00 vss {1.03125f*wirescale}
Ch01 h01 vss {2.0625f*wirescale}
Ch02 m0 vss {1.03125f*wirescale}
xrep0b m0 s00 vdd vss spine_rep
Rs00 s00 s01 {171.875*wirescale}
Rs01 s01 t0 {171.875*wirescale}
Cs00 s00 vss {1.03125f*wirescale}
Cs01 s01 vss {2.0625f*wirescale}
Cs02 t0 vss {1.03125f*wirescale}

* SEGMENT 1
xrep1a t0 h10 vdd vss spine_rep
Rh10 h10 h11 {171.875*wirescale}
Rh11 h11 m1 {171.875*wirescale}
Ch10 h10 vss {1.03125f*wirescale}
Ch11 h11 vss {2.0625f*wirescale}
Ch12 m1 vss {1.03125f*wirescale}
xrep1b m1 s10 vdd vss spine_rep
Rs10 s10 s11 {171.875*wirescale}
Rs11 s11 t1 {171.875*wirescale}
Cs10 s10 vss {1.03125f*wirescale}
Cs11 s11 vss {2.0625f*wirescale}
Cs12 t1 vss {1.03125f*wirescale}

* SEGMENT 2
xrep2a t1 h20 vdd vss spine_rep
Rh20 h20 h21 {171.875*wirescale}
Rh21 h21 m2 {171.875*wirescale}
Ch20 h20 vss {1.03125f*wirescale}
Ch21 h21 vss {2.0625f*wirescale}
Ch22 m2 vss {1.03125f*wirescale}
xrep2b m2 s20 vdd vss spine_rep
Rs20 s20 s21 {171.875*wirescale}
Rs21 s21 t2 {171.875*wirescale}
Cs20 s20 vss {1.03125f*wirescale}
Cs21 s21 vss {2.0625f*wirescale}
Cs22 t2 vss {1.03125f*wirescale}

* SEGMENT 3
xrep3a t2 h30 vdd vss spine_rep
Rh30 h30 h31 {171.875*wirescale}
Rh31 h31 m3 {171.875*wirescale}
Ch30 h30 vss {1.03125f*wirescale}
Ch31 h31 vss {2.0625f*wirescale}
Ch32 m3 vss {1.03125f*wirescale}
xrep3b m3 s30 vdd vss spine_rep
Rs30 s30 s31 {171.875*wirescale}
Rs31 s31 t3 {171.875*wirescale}
Cs30 s30 vss {1.03125f*wirescale}
Cs31 s31 vss {2.0625f*wirescale}
Cs32 t3 vss {1.03125f*wirescale}

* SEGMENT 4
xrep4a t3 h40 vdd vss spine_rep
Rh40 h40 h41 {171.875*wirescale}
Rh41 h41 m4 {171.875*wirescale}
Ch40 h40 vss {1.03125f*wirescale}
Ch41 h41 vss {2.0625f*wirescale}
Ch42 m4 vss {1.03125f*wirescale}
xrep4b m4 s40 vdd vss spine_rep
Rs40 s40 s41 {171.875*wirescale}
Rs41 s41 t4 {171.875*wirescale}
Cs40 s40 vss {1.03125f*wirescale}
Cs41 s41 vss {2.0625f*wirescale}
Cs42 t4 vss {1.03125f*wirescale}

* SEGMENT 5
xrep5a t4 h50 vdd vss spine_rep
Rh50 h50 h51 {171.875*wirescale}
Rh51 h51 m5 {171.875*wirescale}
Ch50 h50 vss {1.03125f*wirescale}
Ch51 h51 vss {2.0625f*wirescale}
Ch52 m5 vss {1.03125f*wirescale}
xrep5b m5 s50 vdd vss spine_rep
Rs50 s50 s51 {171.875*wirescale}
Rs51 s51 t5 {171.875*wirescale}
Cs50 s50 vss {1.03125f*wirescale}
Cs51 s51 vss {2.0625f*wirescale}
Cs52 t5 vss {1.03125f*wirescale}

* SEGMENT 6
xrep6a t5 h60 vdd vss spine_rep
Rh60 h60 h61 {171.875*wirescale}
Rh61 h61 m6 {171.875*wirescale}
Ch60 h60 vss {1.03125f*wirescale}
Ch61 h61 vss {2.0625f*wirescale}
Ch62 m6 vss {1.03125f*wirescale}
xrep6b m6 s60 vdd vss spine_rep
Rs60 s60 s61 {171.875*wirescale}
Rs61 s61 t6 {171.875*wirescale}
Cs60 s60 vss {1.03125f*wirescale}
Cs61 s61 vss {2.0625f*wirescale}
Cs62 t6 vss {1.03125f*wirescale}

* SEGMENT 7
xrep7a t6 h70 vdd vss spine_rep
Rh70 h70 h71 {171.875*wirescale}
Rh71 h71 m7 {171.875*wirescale}
Ch70 h70 vss {1.03125f*wirescale}
Ch71 h71 vss {2.0625f*wirescale}
Ch72 m7 vss {1.03125f*wirescale}
xrep7b m7 s70 vdd vss spine_rep
Rs70 s70 s71 {171.875*wirescale}
Rs71 s71 t7 {171.875*wirescale}
Cs70 s70 vss {1.03125f*wirescale}
Cs71 s71 vss {2.0625f*wirescale}
Cs72 t7 vss {1.03125f*wirescale}
.ends
