.subckt deser8 d_even d_odd clk clkb ck250 rst_n q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] VDDQ VSS
vq7 q[7] q7_n 0
vq6 q[6] q6_n 0
vq5 q[5] q5_n 0
vq4 q[4] q4_n 0
vq3 q[3] q3_n 0
vq2 q[2] q2_n 0
vq1 q[1] q1_n 0
vq0 q[0] q0_n 0
.model sin adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model sout dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model sff d_dff(clk_delay=20p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model sinv d_inverter(rise_delay=1p fall_delay=1p)
ain [d_even d_odd clk clkb ck250 rst_n] [de do ck ckb c250 rst] sin
arst rst reset sinv
ae1 de ckb NULL reset e1 NULL sff
ae2 e1 ckb NULL reset e2 NULL sff
ae3 e2 ckb NULL reset e3 NULL sff
ae4 e3 ckb NULL reset e4 NULL sff
ao1 do ck NULL reset o1 NULL sff
ao2 o1 ck NULL reset o2 NULL sff
ao3 o2 ck NULL reset o3 NULL sff
ao4 o3 ck NULL reset o4 NULL sff
aq0 e4 c250 NULL reset w0 NULL sff
aq1 o4 c250 NULL reset w1 NULL sff
aq2 e3 c250 NULL reset w2 NULL sff
aq3 o3 c250 NULL reset w3 NULL sff
aq4 e2 c250 NULL reset w4 NULL sff
aq5 o2 c250 NULL reset w5 NULL sff
aq6 e1 c250 NULL reset w6 NULL sff
aq7 o1 c250 NULL reset w7 NULL sff
aout [w0 w1 w2 w3 w4 w5 w6 w7] [u0 u1 u2 u3 u4 u5 u6 u7] sout
b0 q0_n VSS V = v(VDDQ,VSS) * v(u0)
b1 q1_n VSS V = v(VDDQ,VSS) * v(u1)
b2 q2_n VSS V = v(VDDQ,VSS) * v(u2)
b3 q3_n VSS V = v(VDDQ,VSS) * v(u3)
b4 q4_n VSS V = v(VDDQ,VSS) * v(u4)
b5 q5_n VSS V = v(VDDQ,VSS) * v(u5)
b6 q6_n VSS V = v(VDDQ,VSS) * v(u6)
b7 q7_n VSS V = v(VDDQ,VSS) * v(u7)
cclk clk VSS 10f
cclkb clkb VSS 10f
.ends
