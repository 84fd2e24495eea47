.subckt vref_decode code0 code1 code2 code3 code4 code5 code6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 vss
* Bench stand-in for the one-hot decode of lyspod_top. Each select is the product of its
* code bits taken as fractions of vdd, so it is exact at rest, and reaches its port through
* 1 kOhm into 20 fF, about the edge of a small logic driver. With ideal edges three selects
* switching together stopped the tb_vref transient at tt (timestep too small).

* FINE
Bfine0 fine0_ideal vss V = {vdd}*(1-v(code0,vss)/{vdd})*(1-v(code1,vss)/{vdd})*(1-v(code2,vss)/{vdd})*(1-v(code3,vss)/{vdd})
Rfine0 fine0_ideal fine0 1k
Cfine0 fine0 vss 20f
Bfine1 fine1_ideal vss V = {vdd}*v(code0,vss)/{vdd}*(1-v(code1,vss)/{vdd})*(1-v(code2,vss)/{vdd})*(1-v(code3,vss)/{vdd})
Rfine1 fine1_ideal fine1 1k
Cfine1 fine1 vss 20f
Bfine2 fine2_ideal vss V = {vdd}*(1-v(code0,vss)/{vdd})*v(code1,vss)/{vdd}*(1-v(code2,vss)/{vdd})*(1-v(code3,vss)/{vdd})
Rfine2 fine2_ideal fine2 1k
Cfine2 fine2 vss 20f
Bfine3 fine3_ideal vss V = {vdd}*v(code0,vss)/{vdd}*v(code1,vss)/{vdd}*(1-v(code2,vss)/{vdd})*(1-v(code3,vss)/{vdd})
Rfine3 fine3_ideal fine3 1k
Cfine3 fine3 vss 20f
Bfine4 fine4_ideal vss V = {vdd}*(1-v(code0,vss)/{vdd})*(1-v(code1,vss)/{vdd})*v(code2,vss)/{vdd}*(1-v(code3,vss)/{vdd})
Rfine4 fine4_ideal fine4 1k
Cfine4 fine4 vss 20f
Bfine5 fine5_ideal vss V = {vdd}*v(code0,vss)/{vdd}*(1-v(code1,vss)/{vdd})*v(code2,vss)/{vdd}*(1-v(code3,vss)/{vdd})
Rfine5 fine5_ideal fine5 1k
Cfine5 fine5 vss 20f
Bfine6 fine6_ideal vss V = {vdd}*(1-v(code0,vss)/{vdd})*v(code1,vss)/{vdd}*v(code2,vss)/{vdd}*(1-v(code3,vss)/{vdd})
Rfine6 fine6_ideal fine6 1k
Cfine6 fine6 vss 20f
Bfine7 fine7_ideal vss V = {vdd}*v(code0,vss)/{vdd}*v(code1,vss)/{vdd}*v(code2,vss)/{vdd}*(1-v(code3,vss)/{vdd})
Rfine7 fine7_ideal fine7 1k
Cfine7 fine7 vss 20f
Bfine8 fine8_ideal vss V = {vdd}*(1-v(code0,vss)/{vdd})*(1-v(code1,vss)/{vdd})*(1-v(code2,vss)/{vdd})*v(code3,vss)/{vdd}
Rfine8 fine8_ideal fine8 1k
Cfine8 fine8 vss 20f
Bfine9 fine9_ideal vss V = {vdd}*v(code0,vss)/{vdd}*(1-v(code1,vss)/{vdd})*(1-v(code2,vss)/{vdd})*v(code3,vss)/{vdd}
Rfine9 fine9_ideal fine9 1k
Cfine9 fine9 vss 20f
Bfine10 fine10_ideal vss V = {vdd}*(1-v(code0,vss)/{vdd})*v(code1,vss)/{vdd}*(1-v(code2,vss)/{vdd})*v(code3,vss)/{vdd}
Rfine10 fine10_ideal fine10 1k
Cfine10 fine10 vss 20f
Bfine11 fine11_ideal vss V = {vdd}*v(code0,vss)/{vdd}*v(code1,vss)/{vdd}*(1-v(code2,vss)/{vdd})*v(code3,vss)/{vdd}
Rfine11 fine11_ideal fine11 1k
Cfine11 fine11 vss 20f
Bfine12 fine12_ideal vss V = {vdd}*(1-v(code0,vss)/{vdd})*(1-v(code1,vss)/{vdd})*v(code2,vss)/{vdd}*v(code3,vss)/{vdd}
Rfine12 fine12_ideal fine12 1k
Cfine12 fine12 vss 20f
Bfine13 fine13_ideal vss V = {vdd}*v(code0,vss)/{vdd}*(1-v(code1,vss)/{vdd})*v(code2,vss)/{vdd}*v(code3,vss)/{vdd}
Rfine13 fine13_ideal fine13 1k
Cfine13 fine13 vss 20f
Bfine14 fine14_ideal vss V = {vdd}*(1-v(code0,vss)/{vdd})*v(code1,vss)/{vdd}*v(code2,vss)/{vdd}*v(code3,vss)/{vdd}
Rfine14 fine14_ideal fine14 1k
Cfine14 fine14 vss 20f
Bfine15 fine15_ideal vss V = {vdd}*v(code0,vss)/{vdd}*v(code1,vss)/{vdd}*v(code2,vss)/{vdd}*v(code3,vss)/{vdd}
Rfine15 fine15_ideal fine15 1k
Cfine15 fine15 vss 20f

* COARSE
Bcoarse0 coarse0_ideal vss V = {vdd}*(1-v(code4,vss)/{vdd})*(1-v(code5,vss)/{vdd})*(1-v(code6,vss)/{vdd})
Rcoarse0 coarse0_ideal coarse0 1k
Ccoarse0 coarse0 vss 20f
Bcoarse1 coarse1_ideal vss V = {vdd}*v(code4,vss)/{vdd}*(1-v(code5,vss)/{vdd})*(1-v(code6,vss)/{vdd})
Rcoarse1 coarse1_ideal coarse1 1k
Ccoarse1 coarse1 vss 20f
Bcoarse2 coarse2_ideal vss V = {vdd}*(1-v(code4,vss)/{vdd})*v(code5,vss)/{vdd}*(1-v(code6,vss)/{vdd})
Rcoarse2 coarse2_ideal coarse2 1k
Ccoarse2 coarse2 vss 20f
Bcoarse3 coarse3_ideal vss V = {vdd}*v(code4,vss)/{vdd}*v(code5,vss)/{vdd}*(1-v(code6,vss)/{vdd})
Rcoarse3 coarse3_ideal coarse3 1k
Ccoarse3 coarse3 vss 20f
Bcoarse4 coarse4_ideal vss V = {vdd}*(1-v(code4,vss)/{vdd})*(1-v(code5,vss)/{vdd})*v(code6,vss)/{vdd}
Rcoarse4 coarse4_ideal coarse4 1k
Ccoarse4 coarse4 vss 20f
Bcoarse5 coarse5_ideal vss V = {vdd}*v(code4,vss)/{vdd}*(1-v(code5,vss)/{vdd})*v(code6,vss)/{vdd}
Rcoarse5 coarse5_ideal coarse5 1k
Ccoarse5 coarse5 vss 20f
Bcoarse6 coarse6_ideal vss V = {vdd}*(1-v(code4,vss)/{vdd})*v(code5,vss)/{vdd}*v(code6,vss)/{vdd}
Rcoarse6 coarse6_ideal coarse6 1k
Ccoarse6 coarse6 vss 20f
Bcoarse7 coarse7_ideal vss V = {vdd}*v(code4,vss)/{vdd}*v(code5,vss)/{vdd}*v(code6,vss)/{vdd}
Rcoarse7 coarse7_ideal coarse7 1k
Ccoarse7 coarse7 vss 20f
.ends
