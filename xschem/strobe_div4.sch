v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p_clk lab=clk}
C {ipin.sym} -600 -260 0 0 {name=p_clkb lab=clkb}
C {ipin.sym} -600 -220 0 0 {name=p_rst_n lab=rst_n}
C {opin.sym} -600 -180 0 0 {name=p_ck250 lab=ck250}
C {iopin.sym} -600 -140 0 0 {name=p_VDDQ lab=VDDQ}
C {iopin.sym} -600 -100 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mck1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckn1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {light load on the spine} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mck1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=ckn1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDDQ}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDQ}
T {light load on the spine} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mck2n W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=pc}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ckn1}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {drives both flops} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mck2p W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=pc}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ckn1}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=VDDQ}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDDQ}
T {drives both flops} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mcb1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=cbn1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {same load on clkb as clk} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mcb1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=cbn1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=VDDQ}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDDQ}
T {same load on clkb as clk} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mcb2n W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=pcb}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=cbn1}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=VSS}
T {drives both flops} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=Mcb2p W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 280 0 0 {name=l29 lab=pcb}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=cbn1}
C {lab_pin.sym} 420 220 0 0 {name=l31 lab=VDDQ}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=VDDQ}
T {drives both flops} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=Mrsn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 220 0 0 {name=l33 lab=rst}
C {lab_pin.sym} 780 250 0 0 {name=l34 lab=rst_n}
C {lab_pin.sym} 820 280 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 250 0 0 {name=l36 lab=VSS}
T {static, minimum} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=Mrsp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 280 0 0 {name=l37 lab=rst}
C {lab_pin.sym} 1180 250 0 0 {name=l38 lab=rst_n}
C {lab_pin.sym} 1220 220 0 0 {name=l39 lab=VDDQ}
C {lab_pin.sym} 1220 250 0 0 {name=l40 lab=VDDQ}
T {static, minimum} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=Mf0tin W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 220 0 0 {name=l41 lab=Mf0_m1}
C {lab_pin.sym} 1580 250 0 0 {name=l42 lab=pcb}
C {lab_pin.sym} 1620 280 0 0 {name=l43 lab=q1n}
C {lab_pin.sym} 1620 250 0 0 {name=l44 lab=VSS}
T {minimum, light data load} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 250 0 0 {name=Mf0tip W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 280 0 0 {name=l45 lab=Mf0_m1}
C {lab_pin.sym} 1980 250 0 0 {name=l46 lab=pc}
C {lab_pin.sym} 2020 220 0 0 {name=l47 lab=q1n}
C {lab_pin.sym} 2020 250 0 0 {name=l48 lab=VDDQ}
T {minimum, light data load} 2040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mf0ana W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=Mf0_m2}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=Mf0_m1}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=Mf0a_x}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=VSS}
T {master gate, reset forces low} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=Mf0anb W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 470 0 0 {name=l53 lab=Mf0a_x}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=rst_n}
C {lab_pin.sym} 420 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l56 lab=VSS}
T {master gate, reset forces low} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=Mf0apa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 530 0 0 {name=l57 lab=Mf0_m2}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=Mf0_m1}
C {lab_pin.sym} 820 470 0 0 {name=l59 lab=VDDQ}
C {lab_pin.sym} 820 500 0 0 {name=l60 lab=VDDQ}
T {master gate, reset forces low} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=Mf0apb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 530 0 0 {name=l61 lab=Mf0_m2}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=rst_n}
C {lab_pin.sym} 1220 470 0 0 {name=l63 lab=VDDQ}
C {lab_pin.sym} 1220 500 0 0 {name=l64 lab=VDDQ}
T {master gate, reset forces low} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=Mf0fmn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 470 0 0 {name=l65 lab=Mf0_mf}
C {lab_pin.sym} 1580 500 0 0 {name=l66 lab=Mf0_m2}
C {lab_pin.sym} 1620 530 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 500 0 0 {name=l68 lab=VSS}
T {weak keeper, minimum} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=Mf0fmp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 530 0 0 {name=l69 lab=Mf0_mf}
C {lab_pin.sym} 1980 500 0 0 {name=l70 lab=Mf0_m2}
C {lab_pin.sym} 2020 470 0 0 {name=l71 lab=VDDQ}
C {lab_pin.sym} 2020 500 0 0 {name=l72 lab=VDDQ}
T {weak keeper, minimum} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=Mf0tmn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 720 0 0 {name=l73 lab=Mf0_m1}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=pc}
C {lab_pin.sym} 20 780 0 0 {name=l75 lab=Mf0_mf}
C {lab_pin.sym} 20 750 0 0 {name=l76 lab=VSS}
T {keeper switch, minimum} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=Mf0tmp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 780 0 0 {name=l77 lab=Mf0_m1}
C {lab_pin.sym} 380 750 0 0 {name=l78 lab=pcb}
C {lab_pin.sym} 420 720 0 0 {name=l79 lab=Mf0_mf}
C {lab_pin.sym} 420 750 0 0 {name=l80 lab=VDDQ}
T {keeper switch, minimum} 440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=Mf0tsn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 720 0 0 {name=l81 lab=Mf0_s1}
C {lab_pin.sym} 780 750 0 0 {name=l82 lab=pc}
C {lab_pin.sym} 820 780 0 0 {name=l83 lab=Mf0_m2}
C {lab_pin.sym} 820 750 0 0 {name=l84 lab=VSS}
T {minimum, drives one gate pair} 840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=Mf0tsp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 780 0 0 {name=l85 lab=Mf0_s1}
C {lab_pin.sym} 1180 750 0 0 {name=l86 lab=pcb}
C {lab_pin.sym} 1220 720 0 0 {name=l87 lab=Mf0_m2}
C {lab_pin.sym} 1220 750 0 0 {name=l88 lab=VDDQ}
T {minimum, drives one gate pair} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=Mf0ona W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 720 0 0 {name=l89 lab=q0}
C {lab_pin.sym} 1580 750 0 0 {name=l90 lab=Mf0_s1}
C {lab_pin.sym} 1620 780 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 750 0 0 {name=l92 lab=VSS}
T {output gate, wide series pmos} 1640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=Mf0onb W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 720 0 0 {name=l93 lab=q0}
C {lab_pin.sym} 1980 750 0 0 {name=l94 lab=rst}
C {lab_pin.sym} 2020 780 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2020 750 0 0 {name=l96 lab=VSS}
T {output gate, wide series pmos} 2040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mf0opa W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1030 0 0 {name=l97 lab=q0}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=Mf0_s1}
C {lab_pin.sym} 20 970 0 0 {name=l99 lab=Mf0o_x}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=VDDQ}
T {output gate, wide series pmos} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=Mf0opb W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1030 0 0 {name=l101 lab=Mf0o_x}
C {lab_pin.sym} 380 1000 0 0 {name=l102 lab=rst}
C {lab_pin.sym} 420 970 0 0 {name=l103 lab=VDDQ}
C {lab_pin.sym} 420 1000 0 0 {name=l104 lab=VDDQ}
T {output gate, wide series pmos} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=Mf0fsn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 970 0 0 {name=l105 lab=Mf0_sf}
C {lab_pin.sym} 780 1000 0 0 {name=l106 lab=q0}
C {lab_pin.sym} 820 1030 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l108 lab=VSS}
T {weak keeper, minimum} 840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=Mf0fsp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1030 0 0 {name=l109 lab=Mf0_sf}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 lab=q0}
C {lab_pin.sym} 1220 970 0 0 {name=l111 lab=VDDQ}
C {lab_pin.sym} 1220 1000 0 0 {name=l112 lab=VDDQ}
T {weak keeper, minimum} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=Mf0tkn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 970 0 0 {name=l113 lab=Mf0_s1}
C {lab_pin.sym} 1580 1000 0 0 {name=l114 lab=pcb}
C {lab_pin.sym} 1620 1030 0 0 {name=l115 lab=Mf0_sf}
C {lab_pin.sym} 1620 1000 0 0 {name=l116 lab=VSS}
T {keeper switch, minimum} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=Mf0tkp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1030 0 0 {name=l117 lab=Mf0_s1}
C {lab_pin.sym} 1980 1000 0 0 {name=l118 lab=pc}
C {lab_pin.sym} 2020 970 0 0 {name=l119 lab=Mf0_sf}
C {lab_pin.sym} 2020 1000 0 0 {name=l120 lab=VDDQ}
T {keeper switch, minimum} 2040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=Mf1tin W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1220 0 0 {name=l121 lab=Mf1_m1}
C {lab_pin.sym} -20 1250 0 0 {name=l122 lab=pcb}
C {lab_pin.sym} 20 1280 0 0 {name=l123 lab=q0}
C {lab_pin.sym} 20 1250 0 0 {name=l124 lab=VSS}
T {minimum, light data load} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1250 0 0 {name=Mf1tip W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1280 0 0 {name=l125 lab=Mf1_m1}
C {lab_pin.sym} 380 1250 0 0 {name=l126 lab=pc}
C {lab_pin.sym} 420 1220 0 0 {name=l127 lab=q0}
C {lab_pin.sym} 420 1250 0 0 {name=l128 lab=VDDQ}
T {minimum, light data load} 440 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=Mf1ana W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1220 0 0 {name=l129 lab=Mf1_m2}
C {lab_pin.sym} 780 1250 0 0 {name=l130 lab=Mf1_m1}
C {lab_pin.sym} 820 1280 0 0 {name=l131 lab=Mf1a_x}
C {lab_pin.sym} 820 1250 0 0 {name=l132 lab=VSS}
T {master gate, reset forces low} 840 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=Mf1anb W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1220 0 0 {name=l133 lab=Mf1a_x}
C {lab_pin.sym} 1180 1250 0 0 {name=l134 lab=rst_n}
C {lab_pin.sym} 1220 1280 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 1250 0 0 {name=l136 lab=VSS}
T {master gate, reset forces low} 1240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1250 0 0 {name=Mf1apa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1280 0 0 {name=l137 lab=Mf1_m2}
C {lab_pin.sym} 1580 1250 0 0 {name=l138 lab=Mf1_m1}
C {lab_pin.sym} 1620 1220 0 0 {name=l139 lab=VDDQ}
C {lab_pin.sym} 1620 1250 0 0 {name=l140 lab=VDDQ}
T {master gate, reset forces low} 1640 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1250 0 0 {name=Mf1apb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1280 0 0 {name=l141 lab=Mf1_m2}
C {lab_pin.sym} 1980 1250 0 0 {name=l142 lab=rst_n}
C {lab_pin.sym} 2020 1220 0 0 {name=l143 lab=VDDQ}
C {lab_pin.sym} 2020 1250 0 0 {name=l144 lab=VDDQ}
T {master gate, reset forces low} 2040 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Mf1fmn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 0 {name=l145 lab=Mf1_mf}
C {lab_pin.sym} -20 1500 0 0 {name=l146 lab=Mf1_m2}
C {lab_pin.sym} 20 1530 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l148 lab=VSS}
T {weak keeper, minimum} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=Mf1fmp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1530 0 0 {name=l149 lab=Mf1_mf}
C {lab_pin.sym} 380 1500 0 0 {name=l150 lab=Mf1_m2}
C {lab_pin.sym} 420 1470 0 0 {name=l151 lab=VDDQ}
C {lab_pin.sym} 420 1500 0 0 {name=l152 lab=VDDQ}
T {weak keeper, minimum} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Mf1tmn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1470 0 0 {name=l153 lab=Mf1_m1}
C {lab_pin.sym} 780 1500 0 0 {name=l154 lab=pc}
C {lab_pin.sym} 820 1530 0 0 {name=l155 lab=Mf1_mf}
C {lab_pin.sym} 820 1500 0 0 {name=l156 lab=VSS}
T {keeper switch, minimum} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=Mf1tmp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1530 0 0 {name=l157 lab=Mf1_m1}
C {lab_pin.sym} 1180 1500 0 0 {name=l158 lab=pcb}
C {lab_pin.sym} 1220 1470 0 0 {name=l159 lab=Mf1_mf}
C {lab_pin.sym} 1220 1500 0 0 {name=l160 lab=VDDQ}
T {keeper switch, minimum} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=Mf1tsn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1470 0 0 {name=l161 lab=Mf1_s1}
C {lab_pin.sym} 1580 1500 0 0 {name=l162 lab=pc}
C {lab_pin.sym} 1620 1530 0 0 {name=l163 lab=Mf1_m2}
C {lab_pin.sym} 1620 1500 0 0 {name=l164 lab=VSS}
T {minimum, drives one gate pair} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=Mf1tsp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1530 0 0 {name=l165 lab=Mf1_s1}
C {lab_pin.sym} 1980 1500 0 0 {name=l166 lab=pcb}
C {lab_pin.sym} 2020 1470 0 0 {name=l167 lab=Mf1_m2}
C {lab_pin.sym} 2020 1500 0 0 {name=l168 lab=VDDQ}
T {minimum, drives one gate pair} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=Mf1ona W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1720 0 0 {name=l169 lab=q1}
C {lab_pin.sym} -20 1750 0 0 {name=l170 lab=Mf1_s1}
C {lab_pin.sym} 20 1780 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 20 1750 0 0 {name=l172 lab=VSS}
T {output gate, wide series pmos} 40 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1750 0 0 {name=Mf1onb W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1720 0 0 {name=l173 lab=q1}
C {lab_pin.sym} 380 1750 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 420 1780 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 420 1750 0 0 {name=l176 lab=VSS}
T {output gate, wide series pmos} 440 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1750 0 0 {name=Mf1opa W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1780 0 0 {name=l177 lab=q1}
C {lab_pin.sym} 780 1750 0 0 {name=l178 lab=Mf1_s1}
C {lab_pin.sym} 820 1720 0 0 {name=l179 lab=Mf1o_x}
C {lab_pin.sym} 820 1750 0 0 {name=l180 lab=VDDQ}
T {output gate, wide series pmos} 840 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1750 0 0 {name=Mf1opb W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1780 0 0 {name=l181 lab=Mf1o_x}
C {lab_pin.sym} 1180 1750 0 0 {name=l182 lab=rst}
C {lab_pin.sym} 1220 1720 0 0 {name=l183 lab=VDDQ}
C {lab_pin.sym} 1220 1750 0 0 {name=l184 lab=VDDQ}
T {output gate, wide series pmos} 1240 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1750 0 0 {name=Mf1fsn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1720 0 0 {name=l185 lab=Mf1_sf}
C {lab_pin.sym} 1580 1750 0 0 {name=l186 lab=q1}
C {lab_pin.sym} 1620 1780 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1620 1750 0 0 {name=l188 lab=VSS}
T {weak keeper, minimum} 1640 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1750 0 0 {name=Mf1fsp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1780 0 0 {name=l189 lab=Mf1_sf}
C {lab_pin.sym} 1980 1750 0 0 {name=l190 lab=q1}
C {lab_pin.sym} 2020 1720 0 0 {name=l191 lab=VDDQ}
C {lab_pin.sym} 2020 1750 0 0 {name=l192 lab=VDDQ}
T {weak keeper, minimum} 2040 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=Mf1tkn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1970 0 0 {name=l193 lab=Mf1_s1}
C {lab_pin.sym} -20 2000 0 0 {name=l194 lab=pcb}
C {lab_pin.sym} 20 2030 0 0 {name=l195 lab=Mf1_sf}
C {lab_pin.sym} 20 2000 0 0 {name=l196 lab=VSS}
T {keeper switch, minimum} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=Mf1tkp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2030 0 0 {name=l197 lab=Mf1_s1}
C {lab_pin.sym} 380 2000 0 0 {name=l198 lab=pc}
C {lab_pin.sym} 420 1970 0 0 {name=l199 lab=Mf1_sf}
C {lab_pin.sym} 420 2000 0 0 {name=l200 lab=VDDQ}
T {keeper switch, minimum} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=Mq1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1970 0 0 {name=l201 lab=q1n}
C {lab_pin.sym} 780 2000 0 0 {name=l202 lab=q1}
C {lab_pin.sym} 820 2030 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 820 2000 0 0 {name=l204 lab=VSS}
T {johnson feedback, minimum} 840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=Mq1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2030 0 0 {name=l205 lab=q1n}
C {lab_pin.sym} 1180 2000 0 0 {name=l206 lab=q1}
C {lab_pin.sym} 1220 1970 0 0 {name=l207 lab=VDDQ}
C {lab_pin.sym} 1220 2000 0 0 {name=l208 lab=VDDQ}
T {johnson feedback, minimum} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=Mob1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1970 0 0 {name=l209 lab=o1}
C {lab_pin.sym} 1580 2000 0 0 {name=l210 lab=q0}
C {lab_pin.sym} 1620 2030 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1620 2000 0 0 {name=l212 lab=VSS}
T {light load on the flop} 1640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=Mob1p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 2030 0 0 {name=l213 lab=o1}
C {lab_pin.sym} 1980 2000 0 0 {name=l214 lab=q0}
C {lab_pin.sym} 2020 1970 0 0 {name=l215 lab=VDDQ}
C {lab_pin.sym} 2020 2000 0 0 {name=l216 lab=VDDQ}
T {light load on the flop} 2040 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2250 0 0 {name=Mob2n W=5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2220 0 0 {name=l217 lab=ck250}
C {lab_pin.sym} -20 2250 0 0 {name=l218 lab=o1}
C {lab_pin.sym} 20 2280 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 20 2250 0 0 {name=l220 lab=VSS}
T {drives byte ck250 wire} 40 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2250 0 0 {name=Mob2p W=10 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2280 0 0 {name=l221 lab=ck250}
C {lab_pin.sym} 380 2250 0 0 {name=l222 lab=o1}
C {lab_pin.sym} 420 2220 0 0 {name=l223 lab=VDDQ}
C {lab_pin.sym} 420 2250 0 0 {name=l224 lab=VDDQ}
T {drives byte ck250 wire} 440 2290 0 0 0.2 0.2 {}
C {capa.sym} 800 2250 0 0 {name=cw_pc value=3f}
C {lab_pin.sym} 800 2220 0 0 {name=l225 lab=pc}
C {lab_pin.sym} 800 2280 0 0 {name=l226 lab=VSS}
T {clock to two flops} 840 2290 0 0 0.2 0.2 {}
C {capa.sym} 1200 2250 0 0 {name=cw_pcb value=3f}
C {lab_pin.sym} 1200 2220 0 0 {name=l227 lab=pcb}
C {lab_pin.sym} 1200 2280 0 0 {name=l228 lab=VSS}
T {clock to two flops} 1240 2290 0 0 0.2 0.2 {}
