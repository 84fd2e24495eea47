wrdata format and supply sign: RC step response
* tests/test_wave.py runs this deck in a scratch folder and reads the wrdata file it writes
vin in 0 pulse(0 0.7 10p 1p 1p 1n 2n)
r1 in out 1k
c1 out 0 50f
.control
set wr_singlescale
set wr_vecnames
tran 1p 500p
wrdata wave_rc.txt v(in) v(out) i(vin)
.endc
.end
