* strobe_ser across a phase change, clkdiv_iq and ser8 as in use
.include build/review/strobe_ser/sc_hd.spice
.include build/xschem/clkdiv_iq.spice
.include build/xschem/clkdiv2.spice
.include build/xschem/latch.spice
.include build/xschem/mux2.spice
.include spice/ser8.sp
.include spice/strobe_ser.sp

vdd VDDQ 0 {vdd}
vss VSS 0 0

* 2 GHz clock pair, 50 % duty cycle at every corner, 50 ohm sources
* a kit buffer in the clock path moves the duty cycle with the corner, which reads as quadrature error
vclock_p clock_p 0 pulse(0 {vdd} 0 30p 30p 220p 500p)
vclock_n clock_n 0 pulse(0 {vdd} 250p 30p 30p 220p 500p)
rclock_p clock_p ck2g_p 50
rclock_n clock_n ck2g_n 50

* reset released while ck2g_p is low
vreset reset 0 pwl(0 0 1400p 0 1430p {vdd})
xbuf_r reset VSS VSS VDDQ VDDQ rst_n sky130_fd_sc_hd__buf_4

* static inputs
vlow low 0 0
xbuf_d low VSS VSS VDDQ VDDQ data sky130_fd_sc_hd__buf_4

* centred, park, edge-aligned, unpark
vphase phase 0 pwl(0 0 6700p 0 6730p {vdd})
venable enable 0 pwl(0 0 2200p 0 2230p {vdd} 5200p {vdd} 5230p 0 8200p 0 8230p {vdd})
xbuf_ph phase VSS VSS VDDQ VDDQ phase_sel sky130_fd_sc_hd__buf_4
xbuf_en enable VSS VSS VDDQ VDDQ strobe_en sky130_fd_sc_hd__buf_4

xdiv ck2g_p ck2g_n rst_n i ib q qb VDDQ VSS clkdiv_iq
xser data data data data data data data data i ib q qb rst_n ck250 dq VDDQ VSS ser8
xstrobe i ib q qb phase_sel strobe_en dqs dqs_b VDDQ VSS strobe_ser

* drv6 pre-driver inputs and the logic clock tree
cw_dq dq VSS 60f
cw_dqs dqs VSS 60f
cw_dqs_b dqs_b VSS 60f
cw_ck250 ck250 VSS 10f
.end
