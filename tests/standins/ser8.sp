.subckt ser8 d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] i ib q qb rst_n ck250 out VDDQ VSS
vd7 d[7] d7_n 0
vd6 d[6] d6_n 0
vd5 d[5] d5_n 0
vd4 d[4] d4_n 0
vd3 d[3] d3_n 0
vd2 d[2] d2_n 0
vd1 d[1] d1_n 0
vd0 d[0] d0_n 0
.model sin adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model sout dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model sff d_dff(clk_delay=25p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model sinv d_inverter(rise_delay=1p fall_delay=1p)
.model sxor d_xor(rise_delay=1p fall_delay=1p)
.model sand d_and(rise_delay=1p fall_delay=1p)
.model sor d_or(rise_delay=1p fall_delay=1p)
ain [d0_n d1_n d2_n d3_n d4_n d5_n d6_n d7_n i q rst_n] [a0 a1 a2 a3 a4 a5 a6 a7 ci cq rst] sin
arst rst reset sinv
axor [ci cq] bitclk sxor
a500 h500_b ci NULL reset h500 h500_b sff
a250 h250_b h500 NULL reset h250 h250_b sff
ahold0 a0 h250 NULL reset w0 NULL sff
ahold1 a1 h250 NULL reset w1 NULL sff
ahold2 a2 h250 NULL reset w2 NULL sff
ahold3 a3 h250 NULL reset w3 NULL sff
ahold4 a4 h250 NULL reset w4 NULL sff
ahold5 a5 h250 NULL reset w5 NULL sff
ahold6 a6 h250 NULL reset w6 NULL sff
ahold7 a7 h250 NULL reset w7 NULL sff
aseen1 h250 bitclk NULL reset seen1 NULL sff
aseen2 seen1 bitclk NULL reset NULL seen2_b sff
aload [seen1 seen2_b] load sand
aloadb load load_b sinv
am0a [load w0] m0a sand
am0b [load_b s1] m0b sand
am0 [m0a m0b] n0 sor
am1a [load w1] m1a sand
am1b [load_b s2] m1b sand
am1 [m1a m1b] n1 sor
am2a [load w2] m2a sand
am2b [load_b s3] m2b sand
am2 [m2a m2b] n2 sor
am3a [load w3] m3a sand
am3b [load_b s4] m3b sand
am3 [m3a m3b] n3 sor
am4a [load w4] m4a sand
am4b [load_b s5] m4b sand
am4 [m4a m4b] n4 sor
am5a [load w5] m5a sand
am5b [load_b s6] m5b sand
am5 [m5a m5b] n5 sor
am6a [load w6] m6a sand
am6b [load_b s7] m6b sand
am6 [m6a m6b] n6 sor
am7 [load w7] n7 sand
as0 n0 bitclk NULL reset s0 NULL sff
as1 n1 bitclk NULL reset s1 NULL sff
as2 n2 bitclk NULL reset s2 NULL sff
as3 n3 bitclk NULL reset s3 NULL sff
as4 n4 bitclk NULL reset s4 NULL sff
as5 n5 bitclk NULL reset s5 NULL sff
as6 n6 bitclk NULL reset s6 NULL sff
as7 n7 bitclk NULL reset s7 NULL sff
aout [s0 h250] [uout u250] sout
bout outs VSS V = v(VDDQ,VSS) * v(uout)
rout outs out 100
b250 ck250 VSS V = v(VDDQ,VSS) * v(u250)
cd0 d0_n VSS 3f
cd1 d1_n VSS 3f
cd2 d2_n VSS 3f
cd3 d3_n VSS 3f
cd4 d4_n VSS 3f
cd5 d5_n VSS 3f
cd6 d6_n VSS 3f
cd7 d7_n VSS 3f
.ends
