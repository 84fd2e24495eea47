aborted transient: a runaway current that ngspice cannot follow
* tests/test_wave.py runs this deck in a scratch folder and reads the wrdata file it writes
vs s 0 pulse(0 1 50p 10p 10p 1n 2n)
bx 0 x i = v(s)*exp(40*v(x))*1m
rx x 0 1meg
cx x 0 1f
.control
set wr_singlescale
set wr_vecnames
tran 1p 400p
wrdata wave_abort.txt v(x)
.endc
.end
