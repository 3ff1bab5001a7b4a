v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPr W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDQ}
T {static reset, minimum} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 320 -30 0 1 {name=l6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {static reset, minimum} 370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPma1 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 620 30 0 1 {name=l10 sig_type=std_logic lab=pma}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VDDQ}
T {stacked, 3.3x nmos for even edges} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPma2 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 920 30 0 1 {name=l14 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=pma}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VDDQ}
T {clock pull-up in stack} 970 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNma2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 170 0 1 {name=l18 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=nma}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {clock pull-down near output} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNma1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 200 0 0 {name=l21 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 320 170 0 1 {name=l22 sig_type=std_logic lab=nma}
C {lab_pin.sym} 320 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {stacked pull-down, 50 ps at 2 ghz} 370 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPmb1 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 200 0 0 {name=l25 sig_type=std_logic lab=sq}
C {lab_pin.sym} 620 230 0 1 {name=l26 sig_type=std_logic lab=pmb}
C {lab_pin.sym} 620 170 0 1 {name=l27 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 620 200 0 1 {name=l28 sig_type=std_logic lab=VDDQ}
T {stacked, 3.3x nmos for even edges} 670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPmb2 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 200 0 0 {name=l29 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 920 230 0 1 {name=l30 sig_type=std_logic lab=mq}
C {lab_pin.sym} 920 170 0 1 {name=l31 sig_type=std_logic lab=pmb}
C {lab_pin.sym} 920 200 0 1 {name=l32 sig_type=std_logic lab=VDDQ}
T {clock pull-up in stack} 970 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNmb2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 400 0 0 {name=l33 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 370 0 1 {name=l34 sig_type=std_logic lab=mq}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {clock pull-down near output} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNmb1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 400 0 0 {name=l37 sig_type=std_logic lab=sq}
C {lab_pin.sym} 320 370 0 1 {name=l38 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 320 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {stacked pull-down, 50 ps at 2 ghz} 370 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPmc1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 400 0 0 {name=l41 sig_type=std_logic lab=mq}
C {lab_pin.sym} 620 430 0 1 {name=l42 sig_type=std_logic lab=pmc}
C {lab_pin.sym} 620 370 0 1 {name=l43 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 620 400 0 1 {name=l44 sig_type=std_logic lab=VDDQ}
T {keeper, resolves a split state} 670 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPmc2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 400 0 0 {name=l45 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 430 0 1 {name=l46 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 920 370 0 1 {name=l47 sig_type=std_logic lab=pmc}
C {lab_pin.sym} 920 400 0 1 {name=l48 sig_type=std_logic lab=VDDQ}
T {keeper, clocked so no contention} 970 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNmc2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 600 0 0 {name=l49 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 570 0 1 {name=l50 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=nmc}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {keeper, clocked so no contention} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNmc1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 600 0 0 {name=l53 sig_type=std_logic lab=mq}
C {lab_pin.sym} 320 570 0 1 {name=l54 sig_type=std_logic lab=nmc}
C {lab_pin.sym} 320 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {keeper, resolves a split state} 370 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPmd1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 600 0 0 {name=l57 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 620 630 0 1 {name=l58 sig_type=std_logic lab=pmd}
C {lab_pin.sym} 620 570 0 1 {name=l59 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 620 600 0 1 {name=l60 sig_type=std_logic lab=VDDQ}
T {keeper, resolves a split state} 670 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPmd2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 600 0 0 {name=l61 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 630 0 1 {name=l62 sig_type=std_logic lab=mq}
C {lab_pin.sym} 920 570 0 1 {name=l63 sig_type=std_logic lab=pmd}
C {lab_pin.sym} 920 600 0 1 {name=l64 sig_type=std_logic lab=VDDQ}
T {keeper, clocked so no contention} 970 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNmd2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 800 0 0 {name=l65 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 770 0 1 {name=l66 sig_type=std_logic lab=mq}
C {lab_pin.sym} 20 830 0 1 {name=l67 sig_type=std_logic lab=nmd}
C {lab_pin.sym} 20 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {keeper, clocked so no contention} 70 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNmd1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 800 0 0 {name=l69 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 320 770 0 1 {name=l70 sig_type=std_logic lab=nmd}
C {lab_pin.sym} 320 830 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {keeper, resolves a split state} 370 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPsa1 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 800 0 0 {name=l73 sig_type=std_logic lab=mq}
C {lab_pin.sym} 620 830 0 1 {name=l74 sig_type=std_logic lab=psa}
C {lab_pin.sym} 620 770 0 1 {name=l75 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 620 800 0 1 {name=l76 sig_type=std_logic lab=VDDQ}
T {stacked, 3.3x nmos for even edges} 670 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPsa2 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 800 0 0 {name=l77 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 830 0 1 {name=l78 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 920 770 0 1 {name=l79 sig_type=std_logic lab=psa}
C {lab_pin.sym} 920 800 0 1 {name=l80 sig_type=std_logic lab=VDDQ}
T {clock pull-up in stack} 970 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNsa2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1000 0 0 {name=l81 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 970 0 1 {name=l82 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 20 1030 0 1 {name=l83 sig_type=std_logic lab=nsa}
C {lab_pin.sym} 20 1000 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {clock pull-down near output} 70 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MNsa1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1000 0 0 {name=l85 sig_type=std_logic lab=mq}
C {lab_pin.sym} 320 970 0 1 {name=l86 sig_type=std_logic lab=nsa}
C {lab_pin.sym} 320 1030 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {stacked pull-down, 50 ps at 2 ghz} 370 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPsb1 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1000 0 0 {name=l89 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 620 1030 0 1 {name=l90 sig_type=std_logic lab=psb}
C {lab_pin.sym} 620 970 0 1 {name=l91 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 620 1000 0 1 {name=l92 sig_type=std_logic lab=VDDQ}
T {stacked, 3.3x nmos for even edges} 670 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPsb2 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1000 0 0 {name=l93 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 1030 0 1 {name=l94 sig_type=std_logic lab=sq}
C {lab_pin.sym} 920 970 0 1 {name=l95 sig_type=std_logic lab=psb}
C {lab_pin.sym} 920 1000 0 1 {name=l96 sig_type=std_logic lab=VDDQ}
T {clock pull-up in stack} 970 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNsb2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1200 0 0 {name=l97 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 1170 0 1 {name=l98 sig_type=std_logic lab=sq}
C {lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=nsb}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {clock pull-down near output} 70 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MNsb1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1200 0 0 {name=l101 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 320 1170 0 1 {name=l102 sig_type=std_logic lab=nsb}
C {lab_pin.sym} 320 1230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {stacked pull-down, 50 ps at 2 ghz} 370 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPsc1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1200 0 0 {name=l105 sig_type=std_logic lab=sq}
C {lab_pin.sym} 620 1230 0 1 {name=l106 sig_type=std_logic lab=psc}
C {lab_pin.sym} 620 1170 0 1 {name=l107 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 620 1200 0 1 {name=l108 sig_type=std_logic lab=VDDQ}
T {keeper, resolves a split state} 670 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MPsc2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1200 0 0 {name=l109 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 920 1230 0 1 {name=l110 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 920 1170 0 1 {name=l111 sig_type=std_logic lab=psc}
C {lab_pin.sym} 920 1200 0 1 {name=l112 sig_type=std_logic lab=VDDQ}
T {keeper, clocked so no contention} 970 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNsc2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1400 0 0 {name=l113 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1370 0 1 {name=l114 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 20 1430 0 1 {name=l115 sig_type=std_logic lab=nsc}
C {lab_pin.sym} 20 1400 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {keeper, clocked so no contention} 70 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MNsc1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1400 0 0 {name=l117 sig_type=std_logic lab=sq}
C {lab_pin.sym} 320 1370 0 1 {name=l118 sig_type=std_logic lab=nsc}
C {lab_pin.sym} 320 1430 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1400 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {keeper, resolves a split state} 370 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MPsd1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1400 0 0 {name=l121 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 620 1430 0 1 {name=l122 sig_type=std_logic lab=psd}
C {lab_pin.sym} 620 1370 0 1 {name=l123 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 620 1400 0 1 {name=l124 sig_type=std_logic lab=VDDQ}
T {keeper, resolves a split state} 670 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MPsd2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1400 0 0 {name=l125 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 920 1430 0 1 {name=l126 sig_type=std_logic lab=sq}
C {lab_pin.sym} 920 1370 0 1 {name=l127 sig_type=std_logic lab=psd}
C {lab_pin.sym} 920 1400 0 1 {name=l128 sig_type=std_logic lab=VDDQ}
T {keeper, clocked so no contention} 970 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNsd2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1600 0 0 {name=l129 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1570 0 1 {name=l130 sig_type=std_logic lab=sq}
C {lab_pin.sym} 20 1630 0 1 {name=l131 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 20 1600 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {keeper, clocked so no contention} 70 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MNsd1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1600 0 0 {name=l133 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 320 1570 0 1 {name=l134 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 320 1630 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1600 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {keeper, resolves a split state} 370 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MNrmq W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1600 0 0 {name=l137 sig_type=std_logic lab=rst}
C {lab_pin.sym} 620 1570 0 1 {name=l138 sig_type=std_logic lab=mq}
C {lab_pin.sym} 620 1630 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {beats 3.3 um pmos stack in reset} 670 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MNrsq W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1600 0 0 {name=l141 sig_type=std_logic lab=rst}
C {lab_pin.sym} 920 1570 0 1 {name=l142 sig_type=std_logic lab=sq}
C {lab_pin.sym} 920 1630 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1600 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {beats 3.3 um pmos stack in reset} 970 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPrmqb W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 1800 0 0 {name=l145 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 20 1830 0 1 {name=l146 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 20 1770 0 1 {name=l147 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 20 1800 0 1 {name=l148 sig_type=std_logic lab=VDDQ}
T {beats 1 um nmos stack in reset} 70 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MPrsqb W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1800 0 0 {name=l149 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 320 1830 0 1 {name=l150 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 320 1770 0 1 {name=l151 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 320 1800 0 1 {name=l152 sig_type=std_logic lab=VDDQ}
T {beats 1 um nmos stack in reset} 370 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MPo W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1800 0 0 {name=l153 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 620 1830 0 1 {name=l154 sig_type=std_logic lab=o}
C {lab_pin.sym} 620 1770 0 1 {name=l155 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 620 1800 0 1 {name=l156 sig_type=std_logic lab=VDDQ}
T {twice nmos, even edges} 670 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MNo W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 1800 0 0 {name=l157 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 920 1770 0 1 {name=l158 sig_type=std_logic lab=o}
C {lab_pin.sym} 920 1830 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1800 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {drives a stage, about 50 fF} 970 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPob W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 2000 0 0 {name=l161 sig_type=std_logic lab=mq}
C {lab_pin.sym} 20 2030 0 1 {name=l162 sig_type=std_logic lab=ob}
C {lab_pin.sym} 20 1970 0 1 {name=l163 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 20 2000 0 1 {name=l164 sig_type=std_logic lab=VDDQ}
T {same as o buffer} 70 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MNob W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2000 0 0 {name=l165 sig_type=std_logic lab=mq}
C {lab_pin.sym} 320 1970 0 1 {name=l166 sig_type=std_logic lab=ob}
C {lab_pin.sym} 320 2030 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2000 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {same as o buffer} 370 1990 0 0 0.2 0.2 {}
C {capa.sym} 0 2300 0 0 {name=cw_mq m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2270 0 1 {name=l169 sig_type=std_logic lab=mq}
C {lab_pin.sym} 0 2330 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {capa.sym} 200 2300 0 0 {name=cw_mqb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2270 0 1 {name=l171 sig_type=std_logic lab=mqb}
C {lab_pin.sym} 200 2330 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2300 0 0 {name=cw_sq m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 2270 0 1 {name=l173 sig_type=std_logic lab=sq}
C {lab_pin.sym} 400 2330 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2300 0 0 {name=cw_sqb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2270 0 1 {name=l175 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 600 2330 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2300 0 0 {name=cw_o m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 2270 0 1 {name=l177 sig_type=std_logic lab=o}
C {lab_pin.sym} 800 2330 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 2300 0 0 {name=cw_ob m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 2270 0 1 {name=l179 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1000 2330 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ckb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rst_n}
C {opin.sym} -400 120 0 0 {name=p4 lab=o}
C {opin.sym} -400 160 0 0 {name=p5 lab=ob}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
