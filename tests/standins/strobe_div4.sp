.subckt strobe_div4 clk clkb rst_n ck250 VDDQ VSS
.model sin adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model sout dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model sff d_dff(clk_delay=25p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model sinv d_inverter(rise_delay=1p fall_delay=1p)
ain [clk rst_n] [ck rst] sin
arst rst reset sinv
a500 h500_b ck NULL reset h500 h500_b sff
a250 h250_b h500 NULL reset h250 h250_b sff
aout [h250] [u250] sout
bout ck250 VSS V = v(VDDQ,VSS) * v(u250)
cclk clk VSS 5f
cclkb clkb VSS 5f
.ends
