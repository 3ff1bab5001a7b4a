.subckt ser8 d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] i ib q qb rst_n ck250 out VDDQ VSS

* clock select held on i, same cell and load as strobe_ser
xsel_t i q VDDQ VSS clk1g VDDQ VSS mux2 $ matches strobe_ser path
xsel_c ib qb VDDQ VSS clk1gb VDDQ VSS mux2 $ matches strobe_ser path
xdummy VSS VSS clk1g clk1gb dummy_y VDDQ VSS mux2 $ stands for strobe_ser outb mux

* clocks
xdiv500 clk1g clk1gb rst_n clk500 clk500b VDDQ VSS clkdiv2 $ toggles on clk1g rising
xdiv250 clk500 clk500b rst_n clk250 clk250b VDDQ VSS clkdiv2 $ toggles on clk500 rising
XMck1 ck250_b clk250b VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ small, keeps clk250b light
XMck2 ck250_b clk250b VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ twice nmos
XMck3 ck250 ck250_b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ drives the logic clock tree
XMck4 ck250 ck250_b VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ twice nmos
cw_ck250 ck250 VSS 20f

* 8:4 at 250 MHz, word captured on clk250 falling
xl04b d[0] clk250 clk250b w04b VDDQ VSS latch
xl04a d[4] clk250 clk250b w04h VDDQ VSS latch
xl04c w04h clk250b clk250 w04a VDDQ VSS latch
xm04 w04a w04b clk250 clk250b s04 VDDQ VSS mux2
xl26b d[2] clk250 clk250b w26b VDDQ VSS latch
xl26a d[6] clk250 clk250b w26h VDDQ VSS latch
xl26c w26h clk250b clk250 w26a VDDQ VSS latch
xm26 w26a w26b clk250 clk250b s26 VDDQ VSS mux2
xl15b d[1] clk250 clk250b w15b VDDQ VSS latch
xl15a d[5] clk250 clk250b w15h VDDQ VSS latch
xl15c w15h clk250b clk250 w15a VDDQ VSS latch
xm15 w15a w15b clk250 clk250b s15 VDDQ VSS mux2
xl37b d[3] clk250 clk250b w37b VDDQ VSS latch
xl37a d[7] clk250 clk250b w37h VDDQ VSS latch
xl37c w37h clk250b clk250 w37a VDDQ VSS latch
xm37 w37a w37b clk250 clk250b s37 VDDQ VSS mux2

* 4:2 at 500 MHz
xleb s04 clk500 clk500b weven_b VDDQ VSS latch
xlea s26 clk500 clk500b weven_h VDDQ VSS latch
xlec weven_h clk500b clk500 weven_a VDDQ VSS latch
xmeven weven_a weven_b clk500 clk500b even VDDQ VSS mux2
xlob s15 clk500 clk500b wodd_b VDDQ VSS latch
xloa s37 clk500 clk500b wodd_h VDDQ VSS latch
xloc wodd_h clk500b clk500 wodd_a VDDQ VSS latch
xmodd wodd_a wodd_b clk500 clk500b odd VDDQ VSS mux2

* 2:1 on both edges of clk1g
* inputs captured on clk1g rising because they settle 250 to 750 ps after it
xlfa even clk1gb clk1g last_a VDDQ VSS latch
xlfb odd clk1gb clk1g last_h VDDQ VSS latch
xlfc last_h clk1g clk1gb last_b VDDQ VSS latch
xmlast last_a last_b clk1g clk1gb last_y VDDQ VSS mux2

* output buffer into drv6
XMo1 out_b last_y VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ fanout 3 from mux output
XMo2 out_b last_y VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ 2.5x nmos, even edges into 18 um
XMo3 out out_b VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ 60 fF of drv6 pre-driver inputs
XMo4 out out_b VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ twice nmos
cw_out_b out_b VSS 3f
.ends
