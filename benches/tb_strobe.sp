strobe path from the pads to the sampler clocks

.include $ROOT/spice/spine.sp

* SUPPLIES
Vstrobe vdds 0 {vdd}
Vload vddl 0 {vdd}
Vterm vddt 0 {vdd}
Vbench vddb 0 {vdd}

* STROBE SOURCE
* Two cycles of preamble, eight 4 GHz cycles from 500 ps, one cycle of postamble,
* then undriven.
Vdqst srct 0 PWL(0p 0 500p 0 520p {vdd} 625p {vdd} 645p 0 750p 0 770p {vdd} 875p {vdd}
+ 895p 0 1000p 0 1020p {vdd} 1125p {vdd} 1145p 0 1250p 0 1270p {vdd} 1375p {vdd} 1395p 0
+ 1500p 0 1520p {vdd} 1625p {vdd} 1645p 0 1750p 0 1770p {vdd} 1875p {vdd} 1895p 0
+ 2000p 0 2020p {vdd} 2125p {vdd} 2145p 0 2250p 0 2270p {vdd} 2375p {vdd} 2395p 0
+ 2625p 0 2645p {vdd})
Vdqsc srcc 0 PWL(0p {vdd} 500p {vdd} 520p 0 625p 0 645p {vdd} 750p {vdd} 770p 0 875p 0
+ 895p {vdd} 1000p {vdd} 1020p 0 1125p 0 1145p {vdd} 1250p {vdd} 1270p 0 1375p 0
+ 1395p {vdd} 1500p {vdd} 1520p 0 1625p 0 1645p {vdd} 1750p {vdd} 1770p 0 1875p 0
+ 1895p {vdd} 2000p {vdd} 2020p 0 2125p 0 2145p {vdd} 2250p {vdd} 2270p 0 2375p 0
+ 2395p {vdd})
Rdqst srct padp 48
Rdqsc srcc padn 48

* PADS AND TERMINATION
* An ideal 60 Ohm termination stands in for odt_pu, which made this run over ten
* times slower.
Cpadp padp 0 150f
Cpadn padn 0 150f
Rtermp vddt padp 60
Rtermn vddt padn 60

* STROBE PATH
* The gate opens in the middle of the preamble and closes in the postamble.
Ven en 0 {vdd}
Vgate gatesrc 0 PWL(0 0 250p 0 270p {vdd} 2500p {vdd} 2520p 0)
Xgatebuf 0 vddb gatesrc gate BUFx2_ASAP7_75t_L
Xrx padp padn en ck vdds 0 dqs_rx
Xgate ck gate ckg vdds 0 dqs_gate
Xspine ckg t0 t1 t2 t3 t4 t5 t6 t7 vdds 0 spine

* DELAY LINE STAND-INS
* Two kit inverter inputs on every tap. At t7 the first of them starts the inverter
* pair that stands in for the lane's delay line.
Xtap0a 0 vddl t0 open0a INVx1_ASAP7_75t_L
Xtap0b 0 vddl t0 open0b INVx1_ASAP7_75t_L
Xtap1a 0 vddl t1 open1a INVx1_ASAP7_75t_L
Xtap1b 0 vddl t1 open1b INVx1_ASAP7_75t_L
Xtap2a 0 vddl t2 open2a INVx1_ASAP7_75t_L
Xtap2b 0 vddl t2 open2b INVx1_ASAP7_75t_L
Xtap3a 0 vddl t3 open3a INVx1_ASAP7_75t_L
Xtap3b 0 vddl t3 open3b INVx1_ASAP7_75t_L
Xtap4a 0 vddl t4 open4a INVx1_ASAP7_75t_L
Xtap4b 0 vddl t4 open4b INVx1_ASAP7_75t_L
Xtap5a 0 vddl t5 open5a INVx1_ASAP7_75t_L
Xtap5b 0 vddl t5 open5b INVx1_ASAP7_75t_L
Xtap6a 0 vddl t6 open6a INVx1_ASAP7_75t_L
Xtap6b 0 vddl t6 open6b INVx1_ASAP7_75t_L
Xtap7a 0 vddl t7 dlmid INVx1_ASAP7_75t_L
Xtap7b 0 vddl t7 open7b INVx1_ASAP7_75t_L
Xdlout 0 vddl dlmid dly INVx1_ASAP7_75t_L

* SAMPLER CLOCKS
Xsplit dly clk clkb vddl 0 clk_split

* SAMPLER STAND-INS
* Clock devices of the StrongARM (tail nfin=8, precharge nfin=2) with its input pair
* held on, two samplers and one flip-flop clock on each phase.
Vcm cm 0 {0.5*vdd}
Ntaile0 taile0 clk 0 0 nmos_lvt l=20n nfin=8
Ninpe0 xpe0 cm taile0 0 nmos_lvt l=20n nfin=4
Ninne0 xne0 cm taile0 0 nmos_lvt l=20n nfin=4
Nppe0 xpe0 clk vddl vddl pmos_lvt l=20n nfin=2
Npne0 xne0 clk vddl vddl pmos_lvt l=20n nfin=2
Ntaile1 taile1 clk 0 0 nmos_lvt l=20n nfin=8
Ninpe1 xpe1 cm taile1 0 nmos_lvt l=20n nfin=4
Ninne1 xne1 cm taile1 0 nmos_lvt l=20n nfin=4
Nppe1 xpe1 clk vddl vddl pmos_lvt l=20n nfin=2
Npne1 xne1 clk vddl vddl pmos_lvt l=20n nfin=2
Ntailo0 tailo0 clkb 0 0 nmos_lvt l=20n nfin=8
Ninpo0 xpo0 cm tailo0 0 nmos_lvt l=20n nfin=4
Ninno0 xno0 cm tailo0 0 nmos_lvt l=20n nfin=4
Nppo0 xpo0 clkb vddl vddl pmos_lvt l=20n nfin=2
Npno0 xno0 clkb vddl vddl pmos_lvt l=20n nfin=2
Ntailo1 tailo1 clkb 0 0 nmos_lvt l=20n nfin=8
Ninpo1 xpo1 cm tailo1 0 nmos_lvt l=20n nfin=4
Ninno1 xno1 cm tailo1 0 nmos_lvt l=20n nfin=4
Nppo1 xpo1 clkb vddl vddl pmos_lvt l=20n nfin=2
Npno1 xno1 clkb vddl vddl pmos_lvt l=20n nfin=2
Xffe 0 vddl clk xpe0 qne DFFHQNx1_ASAP7_75t_L
Xffo 0 vddl clkb xpo0 qno DFFHQNx1_ASAP7_75t_L

* POWER-UP
* The run starts from zero with uic, because the operating point of the bench kept
* failing on the bistable flip-flop and latch nodes. Everything has settled by 450 ps.
.tran 1p 3n uic

* LATENCY
* Edge k of the burst is the k-th rising crossing of the pads after 300 ps. The gated nodes
* start low, so their k-th rising edge belongs to edge k unless a pulse is lost or added.
.meas tran pad1 when v(padp)=v(padn) rise=1 td=300p
.meas tran pad5 when v(padp)=v(padn) rise=5 td=300p
.meas tran clk1 when v(clk)={vdd/2} rise=1 td=450p
.meas tran clk5 when v(clk)={vdd/2} rise=5 td=450p
.meas tran latency_ps param='(clk5-pad5)*1e12'
.meas tran first_edge_shift_ps param='((clk1-pad1)-(clk5-pad5))*1e12'

* DUTY-CYCLE ERROR
.meas tran ckr1 when v(ck)={vdd/2} rise=1 td=1.2n
.meas tran ckf1 when v(ck)={vdd/2} fall=1 td=1.2n
.meas tran ckr2 when v(ck)={vdd/2} rise=2 td=1.2n
.meas tran dce_ck_ps param='((ckf1-ckr1)-(ckr2-ckr1)/2)*1e12'
.meas tran t7r5 when v(t7)={vdd/2} rise=5 td=450p
.meas tran t7f5 when v(t7)={vdd/2} fall=5 td=450p
.meas tran t7r6 when v(t7)={vdd/2} rise=6 td=450p
.meas tran dce_t7_ps param='((t7f5-t7r5)-(t7r6-t7r5)/2)*1e12'
.meas tran clkf5 when v(clk)={vdd/2} fall=5 td=450p
.meas tran clk6 when v(clk)={vdd/2} rise=6 td=450p
.meas tran dce_clk_ps param='((clkf5-clk5)-(clk6-clk5)/2)*1e12'
.meas tran clkbf5 when v(clkb)={vdd/2} fall=5 td=450p
.meas tran clkbr5 when v(clkb)={vdd/2} rise=5 td=450p
.meas tran clkbf6 when v(clkb)={vdd/2} fall=6 td=450p
.meas tran dce_clkb_ps param='((clkbf6-clkbr5)-(clkbf6-clkbf5)/2)*1e12'

* SKEW AND SPINE DELAY
.meas tran skew_even_ps param='(clkbf5-clk5)*1e12'
.meas tran skew_odd_ps param='(clkbr5-clkf5)*1e12'
.meas tran t0r5 when v(t0)={vdd/2} rise=5 td=450p
.meas tran t0f5 when v(t0)={vdd/2} fall=5 td=450p
.meas tran spine_rise_ps param='(t7r5-t0r5)*1e12'
.meas tran spine_fall_ps param='(t7f5-t0f5)*1e12'

* GATE PULSES
* ckg must stay low before the first strobe edge and after the last one, and its first and
* last pulses must be whole half periods.
.meas tran ckg_pre_max_v max v(ckg) from=450p to=500p
.meas tran ckg_post_max_v max v(ckg) from=2.45n to=3n
.meas tran ckgr1 when v(ckg)={vdd/2} rise=1 td=450p
.meas tran ckgf1 when v(ckg)={vdd/2} fall=1 td=450p
.meas tran ckgr8 when v(ckg)={vdd/2} rise=8 td=450p
.meas tran ckgf8 when v(ckg)={vdd/2} fall=8 td=450p
.meas tran ckg_first_high_ps param='(ckgf1-ckgr1)*1e12'
.meas tran ckg_last_high_ps param='(ckgf8-ckgr8)*1e12'

* POWER
* Receiver, gate and spine over four strobe cycles.
.meas tran istrobe avg i(Vstrobe) from=1n to=2n
.meas tran strobe_uw param='-istrobe*vdd*1e6'
.end
