.subckt rx_pipeak drain out vdd

* Rd = 195 Ohm and Cd = 35.1 fF (34.6 fF built at tt), so Rd^2 Cd = 1.333 nH, and
* Ld1 = 0.80, Ls1 = 0.86 and Ld2 = 1.50 times Rd^2 Cd are 1.067, 1.147 and 2.000 nH.
* No coil is above 2 nH.
* Each inductor has a series resistor of 2 pi 4 GHz L / 10 for Q = 10.
* Coil capacitance is 10 fF per nH, half to AC ground at each end (5.33, 5.73 and 10 fF
* per end). With all of it across the coil, 2 nH resonates at 25 GHz (36 GHz with one end
* grounded), against a 4 GHz Nyquist and a 6 GHz bandwidth target.
* The vdd port is the load supply (vload in rx_front), an AC ground for differential signals.

* DRAIN SHUNT
Rd1 vdd shunt1 {195*rscale}
Rq1 shunt1 coil1 {2.681*rscale}
Ld1 coil1 drain {1.0667n*lscale}
Ccoil1_far coil1 vdd {5.333f*cscale}
Ccoil1_near drain vdd {5.333f*cscale}

* SERIES
Ls1 drain series {1.1467n*lscale}
Rqs series out {2.882*rscale}
Ccoils_near drain vdd {5.733f*cscale}
Ccoils_far series vdd {5.733f*cscale}

* OUTPUT SHUNT
Ld2 out coil2 {2.0n*lscale}
Rq2 coil2 shunt2 {5.027*rscale}
Rd2 shunt2 vdd {195*rscale}
Ccoil2_near out vdd {10f*cscale}
Ccoil2_far coil2 vdd {10f*cscale}

* WIRE LOADS
* The block has no vss port, so its wire loads return to vdd, which is the same AC ground.
Cwire_shunt1 shunt1 vdd {0.15f*wirescale}
Cwire_coil1 coil1 vdd {0.15f*wirescale}
Cwire_series series vdd {0.15f*wirescale}
Cwire_coil2 coil2 vdd {0.15f*wirescale}
Cwire_shunt2 shunt2 vdd {0.15f*wirescale}
Cwire_out out vdd {0.15f*wirescale}
.ends rx_pipeak
