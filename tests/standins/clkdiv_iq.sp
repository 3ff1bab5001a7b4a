.subckt clkdiv_iq ck2g_p ck2g_n rst_n i ib q qb VDDQ VSS
.model sin adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model sout dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model sff d_dff(clk_delay=25p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model sinv d_inverter(rise_delay=1p fall_delay=1p)
ain [ck2g_p ck2g_n rst_n] [cp cn rst] sin
arst rst reset sinv
ai di cp NULL reset di_q di sff
aq di_q cn NULL reset dq dq_b sff
aout [di_q di dq dq_b] [ui uib uq uqb] sout
bi i VSS V = v(VDDQ,VSS) * v(ui)
bib ib VSS V = v(VDDQ,VSS) * v(uib)
bq q VSS V = v(VDDQ,VSS) * v(uq)
bqb qb VSS V = v(VDDQ,VSS) * v(uqb)
.ends
