.subckt strongarm inp inn ck outp outn VDDQ VSS
.model sin adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model sdiff adc_bridge(in_low=0.499 in_high=0.501 rise_delay=1p fall_delay=1p)
.model sout dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model sff d_dff(clk_delay=60p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
bd d VSS V = 0.5 + 0.5 * tanh(1000 * v(inp,inn))
adiff [d] [dd] sdiff
ain [ck] [ckd] sin
aff dd ckd NULL NULL decide decide_b sff
aout [decide decide_b] [up un] sout
bp outp VSS V = v(VDDQ,VSS) * v(up)
bn outn VSS V = v(VDDQ,VSS) * v(un)
cin1 inp VSS 5f
cin2 inn VSS 5f
cck ck VSS 10f
.ends
