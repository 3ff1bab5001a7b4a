* data and strobe receive paths with their pads, buffers, samplers and strobe tree
.include build/xschem/esd_pad.spice
.include build/xschem/esd_sec.spice
.include build/xschem/drv_pre.spice
.include build/xschem/pu_leg.spice
.include build/xschem/bias_gen.spice
.include build/xschem/vref_dac.spice
.include build/xschem/preamp.spice
.include build/xschem/tail_dac.spice
.include build/xschem/fine_stage.spice
.include build/xschem/restore.spice
.include build/xschem/coarse_buf.spice
.include build/xschem/mux4.spice
.include build/xschem/databuf.spice
.include build/xschem/clkbuf.spice
.include build/xschem/strongarm.spice
.include build/xschem/strobe_div4.spice
.include build/xschem/latch_set.spice
.include build/xschem/latch_clear.spice
.include spice/deser8.sp
.include spice/odt.sp
.include spice/deskew_line.sp
.include spice/strobe_delay.sp
.include spice/data_buf_pair.sp
.include spice/strobe_tree.sp
.include spice/rx_dq.sp
.include spice/rx_dqs.sp

* receive pad levels of the lane at tt with trim codes 14 and 13, vref code 20, odt code 14,
* scaled with the supply at the other corners
.param low={0.5094*vdd} high={vdd}

* 50 ohm sources against the 60 ohm termination, low set so that the pad sits at low
.param low_source={(low*110 - vdd*50)/60}
.param rise_shift=0 fall_shift=0
vrx vddq 0 {vdd}
vbench vbench 0 {vdd}

* strobe rising edges at 0.5 ns and every 1 ns after, data edges against those at 3.5 and 5.5 ns
vdata sdata 0 pwl(0 {low_source} {3.45n+rise_shift} {low_source} {3.55n+rise_shift} {high} {5.45n+fall_shift} {high} {5.55n+fall_shift} {low_source})
rdata sdata dq 50
vdqst sdqst 0 pulse({low_source} {high} 0.45n 100p 100p 400p 1n)
vdqsc sdqsc 0 pulse({high} {low_source} 0.45n 100p 100p 400p 1n)
rdqst sdqst dqs_t 50
rdqsc sdqsc dqs_c 50
vreset sreset 0 pwl(0 0 1n 0 1.04n {vdd})
xreset sreset 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

xbias 0 ib_pre_dq ib_pre_dqs ib_line_dq ib_line_dqs vddq 0 bias_gen
* data line at the strobe's tie code, so that the two lines cancel
xrxdq dq vddq 0 vddq vddq vddq 0 vddq 0 vddq 0 0 0 vddq vddq 0 vddq vddq 0 vddq
+ ib_pre_dq ib_line_dq clk clkb ck250 rst_n q7 q6 q5 q4 q3 q2 q1 q0 vddq 0 rx_dq
xrxdqs dqs_t dqs_c vddq 0 vddq vddq vddq 0 ib_pre_dqs ib_line_dqs rst_n clk clkb ck250 vddq 0 rx_dqs

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.option method=gear
