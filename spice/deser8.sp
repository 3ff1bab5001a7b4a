.subckt deser8 d_even d_odd clk clkb ck250 rst_n q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] VDDQ VSS

* sampler clocks
XMck1n ckn1 clk VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ light load on the spine
XMck1p ckn1 clk VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ light load on the spine
XMck2n pc ckn1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ clock to nine flops
XMck2p pc ckn1 VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ clock to nine flops
XMcb1n cbn1 clkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ light load on the spine
XMcb1p cbn1 clkb VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ light load on the spine
XMcb2n pcb cbn1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ clock to nine flops
XMcb2p pcb cbn1 VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ clock to nine flops
cw_pc pc VSS 6f
cw_pcb pcb VSS 6f

* word clock and reset
XMw1n wn ck250 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ light load on the ck250 wire
XMw1p wn ck250 VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ light load on the ck250 wire
XMw2n wp wn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ clock to eight flops
XMw2p wp wn VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ clock to eight flops
XMrsn rst rst_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ static, minimum
XMrsp rst rst_n VDDQ VDDQ sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 $ static, minimum
cw_wn wn VSS 4f
cw_wp wp VSS 4f

* even bit moved to the falling clk edge, in line with the odd bit
xm_er d_even pc pcb rst_n m_er VDDQ VSS latch_set
xs_er m_er pcb pc rst er VDDQ VSS latch_clear

* even and odd shift registers on clk rising
xm_e0 er pcb pc rst_n m_e0 VDDQ VSS latch_set
xs_e0 m_e0 pc pcb rst e0 VDDQ VSS latch_clear
xm_e1 e0 pcb pc rst_n m_e1 VDDQ VSS latch_set
xs_e1 m_e1 pc pcb rst e1 VDDQ VSS latch_clear
xm_e2 e1 pcb pc rst_n m_e2 VDDQ VSS latch_set
xs_e2 m_e2 pc pcb rst e2 VDDQ VSS latch_clear
xm_e3 e2 pcb pc rst_n m_e3 VDDQ VSS latch_set
xs_e3 m_e3 pc pcb rst e3 VDDQ VSS latch_clear
xm_oc0 d_odd pcb pc rst_n m_oc0 VDDQ VSS latch_set
xs_oc0 m_oc0 pc pcb rst oc0 VDDQ VSS latch_clear
xm_oc1 oc0 pcb pc rst_n m_oc1 VDDQ VSS latch_set
xs_oc1 m_oc1 pc pcb rst oc1 VDDQ VSS latch_clear
xm_oc2 oc1 pcb pc rst_n m_oc2 VDDQ VSS latch_set
xs_oc2 m_oc2 pc pcb rst oc2 VDDQ VSS latch_clear
xm_oc3 oc2 pcb pc rst_n m_oc3 VDDQ VSS latch_set
xs_oc3 m_oc3 pc pcb rst oc3 VDDQ VSS latch_clear

* word register on ck250 rising, oldest bit in q[0]
xm_q0 e3 wn wp rst_n m_q0 VDDQ VSS latch_set
xs_q0 m_q0 wp wn rst q[0] VDDQ VSS latch_clear
xm_q1 oc3 wn wp rst_n m_q1 VDDQ VSS latch_set
xs_q1 m_q1 wp wn rst q[1] VDDQ VSS latch_clear
xm_q2 e2 wn wp rst_n m_q2 VDDQ VSS latch_set
xs_q2 m_q2 wp wn rst q[2] VDDQ VSS latch_clear
xm_q3 oc2 wn wp rst_n m_q3 VDDQ VSS latch_set
xs_q3 m_q3 wp wn rst q[3] VDDQ VSS latch_clear
xm_q4 e1 wn wp rst_n m_q4 VDDQ VSS latch_set
xs_q4 m_q4 wp wn rst q[4] VDDQ VSS latch_clear
xm_q5 oc1 wn wp rst_n m_q5 VDDQ VSS latch_set
xs_q5 m_q5 wp wn rst q[5] VDDQ VSS latch_clear
xm_q6 e0 wn wp rst_n m_q6 VDDQ VSS latch_set
xs_q6 m_q6 wp wn rst q[6] VDDQ VSS latch_clear
xm_q7 oc0 wn wp rst_n m_q7 VDDQ VSS latch_set
xs_q7 m_q7 wp wn rst q[7] VDDQ VSS latch_clear
.ends
