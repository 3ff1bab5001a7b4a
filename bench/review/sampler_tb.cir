* sampler, strobe tree and deser8 review circuit
.include build/hdr/tt.spice
.include build/review/sc_hd.spice
.include build/xschem/strongarm.spice
.include build/xschem/clkbuf.spice
.include build/xschem/databuf.spice
.include build/xschem/strobe_div4.spice
.include build/xschem/latch_set.spice
.include build/xschem/latch_clear.spice
.include spice/deser8.sp
.include spice/strobe_tree.sp
.include spice/data_buf_pair.sp

vdd VDDQ 0 {vdd}
vbench vbench 0 {vdd}

* strobe at 1 GHz and prbs7 data at 2 Gb/s, then a sweep of the data edge across the clk edge
vs s0 0 pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
vsb sb0 0 pulse({vdd} 0 0.98n 40p 40p 460p 1n)
vd d0 0 pwl(
+ 0.0000n {0} 0.7300n {0} 0.7700n {vdd} 1.2300n {vdd} 1.2700n {0} 4.2300n {0} 4.2700n {vdd} 4.7300n {vdd}
+ 4.7700n {0} 7.2300n {0} 7.2700n {vdd} 8.2300n {vdd} 8.2700n {0} 10.2300n {0} 10.2700n {vdd} 10.7300n {vdd}
+ 10.7700n {0} 11.2300n {0} 11.2700n {vdd} 11.7300n {vdd} 11.7700n {0} 13.2300n {0} 13.2700n {vdd} 15.2300n {vdd}
+ 15.2700n {0} 16.2300n {0} 16.2700n {vdd} 16.7300n {vdd} 16.7700n {0} 18.2300n {0} 18.2700n {vdd} 18.7300n {vdd}
+ 18.7700n {0} 19.2300n {0} 19.2700n {vdd} 20.2300n {vdd} 20.2700n {0} 21.2300n {0} 21.2700n {vdd} 22.7300n {vdd}
+ 22.7700n {0} 23.2300n {0} 23.2700n {vdd} 23.7300n {vdd} 23.7700n {0} 24.2300n {0} 24.2700n {vdd} 24.7300n {vdd}
+ 24.7700n {0} 25.7300n {0} 25.7700n {vdd} 28.2300n {vdd} 28.2700n {0} 28.7300n {0} 28.7700n {vdd} 29.2300n {vdd}
+ 29.2700n {0} 31.2300n {0} 31.2700n {vdd} 32.7300n {vdd} 32.7700n {0} 34.9500n {0} 34.9900n {vdd} 35.9540n {vdd}
+ 35.9940n {0} 36.9580n {0} 36.9980n {vdd} 37.9620n {vdd} 38.0020n {0} 38.9660n {0} 39.0060n {vdd} 39.9700n {vdd}
+ 40.0100n {0} 40.9740n {0} 41.0140n {vdd} 41.9780n {vdd} 42.0180n {0} 42.9820n {0} 43.0220n {vdd} 43.9860n {vdd}
+ 44.0260n {0} 44.9900n {0} 45.0300n {vdd} 45.9940n {vdd} 46.0340n {0} 46.9980n {0} 47.0380n {vdd} 48.0020n {vdd}
+ 48.0420n {0} 49.0060n {0} 49.0460n {vdd} 50.0100n {vdd} 50.0500n {0} 51.0140n {0} 51.0540n {vdd} 52.0180n {vdd}
+ 52.0580n {0} 53.0220n {0} 53.0620n {vdd} 54.0260n {vdd} 54.0660n {0} 55.0300n {0} 55.0700n {vdd} 56.0340n {vdd}
+ 56.0740n {0} 57.0380n {0} 57.0780n {vdd} 58.0420n {vdd} 58.0820n {0} 59.0460n {0} 59.0860n {vdd} 60.0500n {vdd}
+ 60.0900n {0} 61.0540n {0} 61.0940n {vdd} 62.0580n {vdd} 62.0980n {0} 63.0620n {0} 63.1020n {vdd} 64.0660n {vdd}
+ 64.1060n {0} 65.0700n {0} 65.1100n {vdd} 66.0740n {vdd} 66.1140n {0} 67.0780n {0} 67.1180n {vdd} 68.0820n {vdd}
+ 68.1220n {0} 69.0860n {0} 69.1260n {vdd} 70.0900n {vdd} 70.1300n {0}
+ )
vdb db0 0 pwl(
+ 0.0000n {vdd} 0.7300n {vdd} 0.7700n {0} 1.2300n {0} 1.2700n {vdd} 4.2300n {vdd} 4.2700n {0} 4.7300n {0}
+ 4.7700n {vdd} 7.2300n {vdd} 7.2700n {0} 8.2300n {0} 8.2700n {vdd} 10.2300n {vdd} 10.2700n {0} 10.7300n {0}
+ 10.7700n {vdd} 11.2300n {vdd} 11.2700n {0} 11.7300n {0} 11.7700n {vdd} 13.2300n {vdd} 13.2700n {0} 15.2300n {0}
+ 15.2700n {vdd} 16.2300n {vdd} 16.2700n {0} 16.7300n {0} 16.7700n {vdd} 18.2300n {vdd} 18.2700n {0} 18.7300n {0}
+ 18.7700n {vdd} 19.2300n {vdd} 19.2700n {0} 20.2300n {0} 20.2700n {vdd} 21.2300n {vdd} 21.2700n {0} 22.7300n {0}
+ 22.7700n {vdd} 23.2300n {vdd} 23.2700n {0} 23.7300n {0} 23.7700n {vdd} 24.2300n {vdd} 24.2700n {0} 24.7300n {0}
+ 24.7700n {vdd} 25.7300n {vdd} 25.7700n {0} 28.2300n {0} 28.2700n {vdd} 28.7300n {vdd} 28.7700n {0} 29.2300n {0}
+ 29.2700n {vdd} 31.2300n {vdd} 31.2700n {0} 32.7300n {0} 32.7700n {vdd} 34.9500n {vdd} 34.9900n {0} 35.9540n {0}
+ 35.9940n {vdd} 36.9580n {vdd} 36.9980n {0} 37.9620n {0} 38.0020n {vdd} 38.9660n {vdd} 39.0060n {0} 39.9700n {0}
+ 40.0100n {vdd} 40.9740n {vdd} 41.0140n {0} 41.9780n {0} 42.0180n {vdd} 42.9820n {vdd} 43.0220n {0} 43.9860n {0}
+ 44.0260n {vdd} 44.9900n {vdd} 45.0300n {0} 45.9940n {0} 46.0340n {vdd} 46.9980n {vdd} 47.0380n {0} 48.0020n {0}
+ 48.0420n {vdd} 49.0060n {vdd} 49.0460n {0} 50.0100n {0} 50.0500n {vdd} 51.0140n {vdd} 51.0540n {0} 52.0180n {0}
+ 52.0580n {vdd} 53.0220n {vdd} 53.0620n {0} 54.0260n {0} 54.0660n {vdd} 55.0300n {vdd} 55.0700n {0} 56.0340n {0}
+ 56.0740n {vdd} 57.0380n {vdd} 57.0780n {0} 58.0420n {0} 58.0820n {vdd} 59.0460n {vdd} 59.0860n {0} 60.0500n {0}
+ 60.0900n {vdd} 61.0540n {vdd} 61.0940n {0} 62.0580n {0} 62.0980n {vdd} 63.0620n {vdd} 63.1020n {0} 64.0660n {0}
+ 64.1060n {vdd} 65.0700n {vdd} 65.1100n {0} 66.0740n {0} 66.1140n {vdd} 67.0780n {vdd} 67.1180n {0} 68.0820n {0}
+ 68.1220n {vdd} 69.0860n {vdd} 69.1260n {0} 70.0900n {0} 70.1300n {vdd}
+ )
vr r0 0 pwl(0 0 2.7n 0 2.74n {vdd})

* stand-ins for the delay lines' output stages and the logic's inputs
xbs s0 0 0 vbench vbench sa sky130_fd_sc_hd__buf_2
xbsb sb0 0 0 vbench vbench sab sky130_fd_sc_hd__buf_2
xbd d0 0 0 vbench vbench da sky130_fd_sc_hd__buf_2
xbdb db0 0 0 vbench vbench dab sky130_fd_sc_hd__buf_2
xbr r0 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xlck ck250 0 0 vbench vbench lck sky130_fd_sc_hd__clkbuf_4
xlq0 q0 0 0 vbench vbench lq0 sky130_fd_sc_hd__inv_1
xlq1 q1 0 0 vbench vbench lq1 sky130_fd_sc_hd__inv_1
xlq2 q2 0 0 vbench vbench lq2 sky130_fd_sc_hd__inv_1
xlq3 q3 0 0 vbench vbench lq3 sky130_fd_sc_hd__inv_1
xlq4 q4 0 0 vbench vbench lq4 sky130_fd_sc_hd__inv_1
xlq5 q5 0 0 vbench vbench lq5 sky130_fd_sc_hd__inv_1
xlq6 q6 0 0 vbench vbench lq6 sky130_fd_sc_hd__inv_1
xlq7 q7 0 0 vbench vbench lq7 sky130_fd_sc_hd__inv_1

xtree sa sab rst_n clk clkb ck250 VDDQ 0 strobe_tree
xbuf da dab y yb VDDQ 0 data_buf_pair
xeven y yb clk ep en VDDQ 0 strongarm
xodd y yb clkb op on VDDQ 0 strongarm
xdes ep op clk clkb ck250 rst_n q7 q6 q5 q4 q3 q2 q1 q0 VDDQ 0 deser8

.end
