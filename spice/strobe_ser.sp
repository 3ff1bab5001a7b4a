.subckt strobe_ser i ib q qb phase_sel strobe_en out outb VDDQ VSS

* phase select retimed on i, twin flop on q keeps the loads equal
xps1 phase_sel ib i phase_h VDDQ VSS latch
xps2 phase_h i ib phase VDDQ VSS latch
XMps1 phase_b phase VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ drives one select pin pair
XMps2 phase_b phase VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ twice nmos
xqd1 VSS qb q qdummy_h VDDQ VSS latch
xqd2 qdummy_h q qb qdummy VDDQ VSS latch

* clock select, q when phase is low
xsel_t i q phase phase_b clk1g VDDQ VSS mux2 $ same as ser8 clock select
xsel_c ib qb phase phase_b clk1gb VDDQ VSS mux2 $ same as ser8 clock select

* enable retimed so it changes only while clk1g is low
xen1 strobe_en clk1g clk1gb enable_h VDDQ VSS latch
xen2 enable_h clk1gb clk1g enable VDDQ VSS latch
XMen1 enable_b enable VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ one mux input
XMen2 enable_b enable VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ twice nmos

* clk1g loads equal to the last stage of ser8
xload1 VSS clk1gb clk1g load_q VDDQ VSS latch
xload2 clk1g clk1gb VSS load_o load_ob VDDQ VSS clkdiv2 $ held in reset, gate load only

* last stage copies with fixed inputs
xmt enable VSS clk1g clk1gb strobe_y VDDQ VSS mux2
xmc enable_b VDDQ clk1g clk1gb strobe_yb VDDQ VSS mux2

* output buffers into drv6
XMt1 strobe_t strobe_y VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ same as ser8 output buffer
XMt2 strobe_t strobe_y VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ same as ser8 output buffer
XMt3 out strobe_t VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ 60 fF of drv6 pre-driver inputs
XMt4 out strobe_t VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ twice nmos
XMc1 strobe_c strobe_yb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ same as ser8 output buffer
XMc2 strobe_c strobe_yb VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ same as ser8 output buffer
XMc3 outb strobe_c VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ 60 fF of drv6 pre-driver inputs
XMc4 outb strobe_c VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' $ twice nmos
cw_strobe_t strobe_t VSS 3f
cw_strobe_c strobe_c VSS 3f
.ends
