.subckt vref_dac code[4] code[3] code[2] code[1] code[0] vref VDDQ VSS
vcode4 code[4] code4_n 0
vcode3 code[3] code3_n 0
vcode2 code[2] code2_n 0
vcode1 code[1] code1_n 0
vcode0 code[0] code0_n 0
bv level VSS V = v(VDDQ,VSS) * (0.55 + 0.01 * (16 * u(v(code4_n,VSS) - 0.9) + 8 * u(v(code3_n,VSS) - 0.9)
+ + 4 * u(v(code2_n,VSS) - 0.9) + 2 * u(v(code1_n,VSS) - 0.9) + u(v(code0_n,VSS) - 0.9)))
rout level vref 2k
cdec vref VSS 2p
.ends
