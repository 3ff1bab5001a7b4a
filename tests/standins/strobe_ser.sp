.subckt strobe_ser i ib q qb phase_sel strobe_en out outb VDDQ VSS
.model sin adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model sout dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model sbuf d_buffer(rise_delay=26p fall_delay=26p)
.model sinv d_inverter(rise_delay=1p fall_delay=1p)
.model sand d_and(rise_delay=1p fall_delay=1p)
.model sor d_or(rise_delay=1p fall_delay=1p)
ain [i q phase_sel strobe_en] [ci cq sel en] sin
aselb sel sel_b sinv
ai [sel ci] pi sand
aq [sel_b cq] pq sand
ap [pi pq] p sor
aen [p en] pe sand
ad pe ped sbuf
aoutb ped ped_b sinv
aout [ped ped_b] [uo uob] sout
bo outs VSS V = v(VDDQ,VSS) * v(uo)
ro outs out 100
bob outbs VSS V = v(VDDQ,VSS) * v(uob)
rob outbs outb 100
.ends
