.subckt rx_pipeak drain out vdd

* Rd = 8 kOhm and Cd = 4.1 fF at tt, so Ld1 = 0.80, Ls1 = 0.86 and Ld2 = 1.50 times Rd^2 Cd.
* Each inductor has a series resistor of 2 pi 4 GHz L / 10 for Q = 10.

* DRAIN SHUNT
Rd1 vdd shunt1 {8k*rscale}
Rq1 shunt1 coil1 {528*rscale}
Ld1 coil1 drain {210n*lscale}

* SERIES
Ls1 drain series {226n*lscale}
Rqs series out {568*rscale}

* OUTPUT SHUNT
Ld2 out coil2 {394n*lscale}
Rq2 coil2 shunt2 {990*rscale}
Rd2 shunt2 vdd {8k*rscale}

* WIRE LOADS
* The block has no vss port, so its wire loads return to vdd, which is the same AC ground.
Cwire_shunt1 shunt1 vdd {0.15f*wirescale}
Cwire_coil1 coil1 vdd {0.15f*wirescale}
Cwire_series series vdd {0.15f*wirescale}
Cwire_coil2 coil2 vdd {0.15f*wirescale}
Cwire_shunt2 shunt2 vdd {0.15f*wirescale}
Cwire_out out vdd {0.15f*wirescale}
.ends rx_pipeak
