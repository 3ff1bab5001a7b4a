* clkdiv_iq with ser8 and strobe_ser as its loads, from two drives
.include build/review/clkdiv_iq/sc_hd.spice
.include build/xschem/clkdiv_iq.spice
.include build/xschem/clkdiv2.spice
.include build/xschem/latch.spice
.include build/xschem/mux2.spice
.include spice/ser8.sp
.include spice/strobe_ser.sp

.subckt divider_loaded ck2g_p ck2g_n rst_n i ib q qb VDDQ VSS
xbuf_d VSS VSS VSS VDDQ VDDQ data sky130_fd_sc_hd__buf_4
xbuf_ph VSS VSS VSS VDDQ VDDQ phase_sel sky130_fd_sc_hd__buf_4
xbuf_en VDDQ VSS VSS VDDQ VDDQ strobe_en sky130_fd_sc_hd__buf_4
xdiv ck2g_p ck2g_n rst_n i ib q qb VDDQ VSS clkdiv_iq
xser data data data data data data data data i ib q qb rst_n ck250 dq VDDQ VSS ser8
xstrobe i ib q qb phase_sel strobe_en dqs dqs_b VDDQ VSS strobe_ser

* drv6 pre-driver inputs and the logic clock tree
cw_dq dq VSS 60f
cw_dqs dqs VSS 60f
cw_dqs_b dqs_b VSS 60f
cw_ck250 ck250 VSS 10f
.ends

vdd VDDQ 0 {vdd}
vss VSS 0 0

* reset released while ck2g_p is low
vreset reset 0 pwl(0 0 1400p 0 1430p {vdd})
xbuf_r reset VSS VSS VDDQ VDDQ rst_n sky130_fd_sc_hd__buf_4

* 2 GHz pair from 50 ohm sources, 50 % duty cycle at every corner
vclock_p clock_p 0 pulse(0 {vdd} 0 30p 30p 220p 500p)
vclock_n clock_n 0 pulse(0 {vdd} 250p 30p 30p 220p 500p)
rclock_p clock_p source_p 50
rclock_n clock_n source_n 50
xsource source_p source_n rst_n i_source ib_source q_source qb_source VDDQ VSS divider_loaded

* the same pair through the lane bench's two clkbuf_4 cells, 40 ps edges at their inputs
* their rising output leads the falling one, so both rails are high together at each crossing
vcell_p cell_p 0 pulse(0 {vdd} 0 40p 40p 210p 500p)
vcell_n cell_n 0 pulse(0 {vdd} 250p 40p 40p 210p 500p)
xcell_p cell_p VSS VSS VDDQ VDDQ buffer_p sky130_fd_sc_hd__clkbuf_4
xcell_n cell_n VSS VSS VDDQ VDDQ buffer_n sky130_fd_sc_hd__clkbuf_4
xbuffer buffer_p buffer_n rst_n i_buffer ib_buffer q_buffer qb_buffer VDDQ VSS divider_loaded
.end
