* clkdiv_iq quadrature review
.control
set num_threads=1
shell tclsh bench/stdcells.tcl build/review/clkdiv_iq/sc_hd.spice buf_4
source bench/review/clkdiv_iq_tb.cir
option klu
tran 2p 7n

* spacing over two settled cycles
let half = 0.5 * vecmax(v(vddq))
let spacing_rise = -1
let spacing_fall = -1
let spacing_rise2 = -1
meas tran spacing_rise trig v(i) val=$&half rise=3 targ v(q) val=$&half rise=3 > /dev/null
meas tran spacing_rise2 trig v(i) val=$&half rise=4 targ v(q) val=$&half rise=4 > /dev/null
meas tran spacing_fall trig v(i) val=$&half fall=4 targ v(q) val=$&half fall=4 > /dev/null
if spacing_rise < 0 | spacing_rise2 < 0 | spacing_fall < 0
  echo clkdiv_iq: a spacing measurement failed
  quit 1
end

let iq_spacing_ps = 0.5e12 * (spacing_rise + spacing_rise2)
let iq_spacing_fall_ps = 1e12 * spacing_fall
let quadrature_error_ps = abs(iq_spacing_ps - 250)
echo iq_spacing_ps = $&iq_spacing_ps
echo iq_spacing_fall_ps = $&iq_spacing_fall_ps
echo quadrature_error_ps = $&quadrature_error_ps
shell tclsh bench/cpu.tcl
quit 0
.endc
.end
