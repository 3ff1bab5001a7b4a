v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPi1 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=pi}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDQ}
T {stacked, 3.3x nmos for even edges} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPi2 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=pi}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDDQ}
T {clock pull-up in stack} 370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNi2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 -30 0 1 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=ni}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {clock pull-down near output} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNi1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=d}
C {lab_pin.sym} 920 -30 0 1 {name=l14 sig_type=std_logic lab=ni}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {stacked pull-down, clock to q} 970 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPo W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 230 0 1 {name=l18 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VDDQ}
T {twice nmos, even edges} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNo W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 200 0 0 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 170 0 1 {name=l22 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {drives one latch or mux} 370 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPk1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 200 0 0 {name=l25 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 230 0 1 {name=l26 sig_type=std_logic lab=pk}
C {lab_pin.sym} 620 170 0 1 {name=l27 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 620 200 0 1 {name=l28 sig_type=std_logic lab=VDDQ}
T {minimum, keeper only} 670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPk2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 200 0 0 {name=l29 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 230 0 1 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 170 0 1 {name=l31 sig_type=std_logic lab=pk}
C {lab_pin.sym} 920 200 0 1 {name=l32 sig_type=std_logic lab=VDDQ}
T {minimum, keeper only} 970 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNk2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 400 0 0 {name=l33 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 370 0 1 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=nk}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {minimum, keeper only} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNk1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 400 0 0 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 370 0 1 {name=l38 sig_type=std_logic lab=nk}
C {lab_pin.sym} 320 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {minimum, keeper only} 370 390 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=cw_x m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 670 0 1 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 730 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {capa.sym} 200 700 0 0 {name=cw_q m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 670 0 1 {name=l43 sig_type=std_logic lab=q}
C {lab_pin.sym} 200 730 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ckb}
C {opin.sym} -400 120 0 0 {name=p4 lab=q}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDQ}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
