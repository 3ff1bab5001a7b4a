v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mdio W=2 L=4 nf=1 mult=40 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 320 -30 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {ib diode, forty 0.5 ua units} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=Mbase W=2 L=4 nf=1 mult=50 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 640 -30 0 0 {name=l6 lab=iswing}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=VSS}
T {base current, fifty units} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=Mbit0 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 0 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 960 -30 0 0 {name=l10 lab=src0}
C {lab_pin.sym} 960 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=VSS}
T {binary weight, 1 unit} 980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=Mbit1 W=2 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 1280 -30 0 0 {name=l14 lab=src1}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {binary weight, 2 units} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 0 0 0 {name=Mbit2 W=2 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 0 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 1600 -30 0 0 {name=l18 lab=src2}
C {lab_pin.sym} 1600 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1600 0 0 0 {name=l20 lab=VSS}
T {binary weight, 4 units} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=Mbit3 W=2 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 0 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 1920 -30 0 0 {name=l22 lab=src3}
C {lab_pin.sym} 1920 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1920 0 0 0 {name=l24 lab=VSS}
T {binary weight, 8 units} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=Mbit4 W=2 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 260 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 320 230 0 0 {name=l26 lab=src4}
C {lab_pin.sym} 320 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 260 0 0 {name=l28 lab=VSS}
T {binary weight, 16 units} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=Mbit5 W=2 L=4 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 260 0 0 {name=l29 lab=ib}
C {lab_pin.sym} 640 230 0 0 {name=l30 lab=src5}
C {lab_pin.sym} 640 290 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 640 260 0 0 {name=l32 lab=VSS}
T {binary weight, 32 units} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 260 0 0 {name=Mon0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 260 0 0 {name=l33 lab=code[0]}
C {lab_pin.sym} 960 230 0 0 {name=l34 lab=iswing}
C {lab_pin.sym} 960 290 0 0 {name=l35 lab=src0}
C {lab_pin.sym} 960 260 0 0 {name=l36 lab=VSS}
T {steering switch, small drop} 980 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=Moff0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 260 0 0 {name=l37 lab=codeb0}
C {lab_pin.sym} 1280 230 0 0 {name=l38 lab=VDDQ}
C {lab_pin.sym} 1280 290 0 0 {name=l39 lab=src0}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=VSS}
T {dump switch, matches the steering one} 1300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 260 0 0 {name=Minvp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 260 0 0 {name=l41 lab=code[0]}
C {lab_pin.sym} 1600 230 0 0 {name=l42 lab=VDDQ}
C {lab_pin.sym} 1600 290 0 0 {name=l43 lab=codeb0}
C {lab_pin.sym} 1600 260 0 0 {name=l44 lab=VDDQ}
T {static inverter, minimum} 1620 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 260 0 0 {name=Minvn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 260 0 0 {name=l45 lab=code[0]}
C {lab_pin.sym} 1920 230 0 0 {name=l46 lab=codeb0}
C {lab_pin.sym} 1920 290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1920 260 0 0 {name=l48 lab=VSS}
T {static inverter, minimum} 1940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=Mon1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 520 0 0 {name=l49 lab=code[1]}
C {lab_pin.sym} 320 490 0 0 {name=l50 lab=iswing}
C {lab_pin.sym} 320 550 0 0 {name=l51 lab=src1}
C {lab_pin.sym} 320 520 0 0 {name=l52 lab=VSS}
T {steering switch, small drop} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=Moff1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 520 0 0 {name=l53 lab=codeb1}
C {lab_pin.sym} 640 490 0 0 {name=l54 lab=VDDQ}
C {lab_pin.sym} 640 550 0 0 {name=l55 lab=src1}
C {lab_pin.sym} 640 520 0 0 {name=l56 lab=VSS}
T {dump switch, matches the steering one} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 520 0 0 {name=Minvp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 520 0 0 {name=l57 lab=code[1]}
C {lab_pin.sym} 960 490 0 0 {name=l58 lab=VDDQ}
C {lab_pin.sym} 960 550 0 0 {name=l59 lab=codeb1}
C {lab_pin.sym} 960 520 0 0 {name=l60 lab=VDDQ}
T {static inverter, minimum} 980 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=Minvn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 520 0 0 {name=l61 lab=code[1]}
C {lab_pin.sym} 1280 490 0 0 {name=l62 lab=codeb1}
C {lab_pin.sym} 1280 550 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 520 0 0 {name=l64 lab=VSS}
T {static inverter, minimum} 1300 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 520 0 0 {name=Mon2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 520 0 0 {name=l65 lab=code[2]}
C {lab_pin.sym} 1600 490 0 0 {name=l66 lab=iswing}
C {lab_pin.sym} 1600 550 0 0 {name=l67 lab=src2}
C {lab_pin.sym} 1600 520 0 0 {name=l68 lab=VSS}
T {steering switch, small drop} 1620 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 520 0 0 {name=Moff2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 520 0 0 {name=l69 lab=codeb2}
C {lab_pin.sym} 1920 490 0 0 {name=l70 lab=VDDQ}
C {lab_pin.sym} 1920 550 0 0 {name=l71 lab=src2}
C {lab_pin.sym} 1920 520 0 0 {name=l72 lab=VSS}
T {dump switch, matches the steering one} 1940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=Minvp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 780 0 0 {name=l73 lab=code[2]}
C {lab_pin.sym} 320 750 0 0 {name=l74 lab=VDDQ}
C {lab_pin.sym} 320 810 0 0 {name=l75 lab=codeb2}
C {lab_pin.sym} 320 780 0 0 {name=l76 lab=VDDQ}
T {static inverter, minimum} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 780 0 0 {name=Minvn2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 780 0 0 {name=l77 lab=code[2]}
C {lab_pin.sym} 640 750 0 0 {name=l78 lab=codeb2}
C {lab_pin.sym} 640 810 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 640 780 0 0 {name=l80 lab=VSS}
T {static inverter, minimum} 660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 780 0 0 {name=Mon3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 780 0 0 {name=l81 lab=code[3]}
C {lab_pin.sym} 960 750 0 0 {name=l82 lab=iswing}
C {lab_pin.sym} 960 810 0 0 {name=l83 lab=src3}
C {lab_pin.sym} 960 780 0 0 {name=l84 lab=VSS}
T {steering switch, small drop} 980 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=Moff3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 780 0 0 {name=l85 lab=codeb3}
C {lab_pin.sym} 1280 750 0 0 {name=l86 lab=VDDQ}
C {lab_pin.sym} 1280 810 0 0 {name=l87 lab=src3}
C {lab_pin.sym} 1280 780 0 0 {name=l88 lab=VSS}
T {dump switch, matches the steering one} 1300 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 780 0 0 {name=Minvp3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 780 0 0 {name=l89 lab=code[3]}
C {lab_pin.sym} 1600 750 0 0 {name=l90 lab=VDDQ}
C {lab_pin.sym} 1600 810 0 0 {name=l91 lab=codeb3}
C {lab_pin.sym} 1600 780 0 0 {name=l92 lab=VDDQ}
T {static inverter, minimum} 1620 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 780 0 0 {name=Minvn3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 780 0 0 {name=l93 lab=code[3]}
C {lab_pin.sym} 1920 750 0 0 {name=l94 lab=codeb3}
C {lab_pin.sym} 1920 810 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1920 780 0 0 {name=l96 lab=VSS}
T {static inverter, minimum} 1940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=Mon4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1040 0 0 {name=l97 lab=code[4]}
C {lab_pin.sym} 320 1010 0 0 {name=l98 lab=iswing}
C {lab_pin.sym} 320 1070 0 0 {name=l99 lab=src4}
C {lab_pin.sym} 320 1040 0 0 {name=l100 lab=VSS}
T {steering switch, small drop} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1040 0 0 {name=Moff4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1040 0 0 {name=l101 lab=codeb4}
C {lab_pin.sym} 640 1010 0 0 {name=l102 lab=VDDQ}
C {lab_pin.sym} 640 1070 0 0 {name=l103 lab=src4}
C {lab_pin.sym} 640 1040 0 0 {name=l104 lab=VSS}
T {dump switch, matches the steering one} 660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1040 0 0 {name=Minvp4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1040 0 0 {name=l105 lab=code[4]}
C {lab_pin.sym} 960 1010 0 0 {name=l106 lab=VDDQ}
C {lab_pin.sym} 960 1070 0 0 {name=l107 lab=codeb4}
C {lab_pin.sym} 960 1040 0 0 {name=l108 lab=VDDQ}
T {static inverter, minimum} 980 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=Minvn4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 1040 0 0 {name=l109 lab=code[4]}
C {lab_pin.sym} 1280 1010 0 0 {name=l110 lab=codeb4}
C {lab_pin.sym} 1280 1070 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1280 1040 0 0 {name=l112 lab=VSS}
T {static inverter, minimum} 1300 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1040 0 0 {name=Mon5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 1040 0 0 {name=l113 lab=code[5]}
C {lab_pin.sym} 1600 1010 0 0 {name=l114 lab=iswing}
C {lab_pin.sym} 1600 1070 0 0 {name=l115 lab=src5}
C {lab_pin.sym} 1600 1040 0 0 {name=l116 lab=VSS}
T {steering switch, small drop} 1620 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1040 0 0 {name=Moff5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1040 0 0 {name=l117 lab=codeb5}
C {lab_pin.sym} 1920 1010 0 0 {name=l118 lab=VDDQ}
C {lab_pin.sym} 1920 1070 0 0 {name=l119 lab=src5}
C {lab_pin.sym} 1920 1040 0 0 {name=l120 lab=VSS}
T {dump switch, matches the steering one} 1940 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=Minvp5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1300 0 0 {name=l121 lab=code[5]}
C {lab_pin.sym} 320 1270 0 0 {name=l122 lab=VDDQ}
C {lab_pin.sym} 320 1330 0 0 {name=l123 lab=codeb5}
C {lab_pin.sym} 320 1300 0 0 {name=l124 lab=VDDQ}
T {static inverter, minimum} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1300 0 0 {name=Minvn5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1300 0 0 {name=l125 lab=code[5]}
C {lab_pin.sym} 640 1270 0 0 {name=l126 lab=codeb5}
C {lab_pin.sym} 640 1330 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 640 1300 0 0 {name=l128 lab=VSS}
T {static inverter, minimum} 660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 1300 0 0 {name=Rref W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 1270 0 0 {name=l129 lab=VDDQ}
C {lab_pin.sym} 940 1330 0 0 {name=l130 lab=iswing}
C {lab_pin.sym} 920 1300 0 0 {name=l131 lab=VSS}
T {about 8 kohm, 0.2 to 0.45 v swing} 980 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=Mpref W=2 L=4 nf=1 mult=40 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 1300 0 0 {name=l132 lab=ib}
C {lab_pin.sym} 1280 1270 0 0 {name=l133 lab=pbias}
C {lab_pin.sym} 1280 1330 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1280 1300 0 0 {name=l135 lab=VSS}
T {20 ua into the pmos diode} 1300 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1300 0 0 {name=Mpdio W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 1300 0 0 {name=l136 lab=pbias}
C {lab_pin.sym} 1600 1270 0 0 {name=l137 lab=VDDQ}
C {lab_pin.sym} 1600 1330 0 0 {name=l138 lab=pbias}
C {lab_pin.sym} 1600 1300 0 0 {name=l139 lab=VDDQ}
T {pmos bias diode, long for matching} 1620 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1300 0 0 {name=Mpout W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1300 0 0 {name=l140 lab=pbias}
C {lab_pin.sym} 1920 1270 0 0 {name=l141 lab=VDDQ}
C {lab_pin.sym} 1920 1330 0 0 {name=l142 lab=bias}
C {lab_pin.sym} 1920 1300 0 0 {name=l143 lab=VDDQ}
T {20 ua copy into the tail diode} 1940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=Mndio W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1560 0 0 {name=l144 lab=bias}
C {lab_pin.sym} 320 1530 0 0 {name=l145 lab=bias}
C {lab_pin.sym} 320 1590 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 320 1560 0 0 {name=l147 lab=VSS}
T {tail diode, one fifth of a tail} 340 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1560 0 0 {name=Mrload W=2.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1560 0 0 {name=l148 lab=vswing}
C {lab_pin.sym} 640 1530 0 0 {name=l149 lab=VDDQ}
C {lab_pin.sym} 640 1590 0 0 {name=l150 lab=rep}
C {lab_pin.sym} 640 1560 0 0 {name=l151 lab=VDDQ}
T {replica of a fine stage load} 660 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 1560 0 0 {name=Rrload W=1 L=28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 1530 0 0 {name=l152 lab=VDDQ}
C {lab_pin.sym} 940 1590 0 0 {name=l153 lab=rep}
C {lab_pin.sym} 920 1560 0 0 {name=l154 lab=VSS}
T {replica of the load resistor} 980 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=Mrin W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 1560 0 0 {name=l155 lab=VDDQ}
C {lab_pin.sym} 1280 1530 0 0 {name=l156 lab=rep}
C {lab_pin.sym} 1280 1590 0 0 {name=l157 lab=reptail}
C {lab_pin.sym} 1280 1560 0 0 {name=l158 lab=VSS}
T {replica of the conducting input} 1300 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1560 0 0 {name=Mrtail W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 1560 0 0 {name=l159 lab=bias}
C {lab_pin.sym} 1600 1530 0 0 {name=l160 lab=reptail}
C {lab_pin.sym} 1600 1590 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1600 1560 0 0 {name=l162 lab=VSS}
T {replica tail, full 100 ua} 1620 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1560 0 0 {name=Mfrep W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1560 0 0 {name=l163 lab=rep}
C {lab_pin.sym} 1920 1530 0 0 {name=l164 lab=VDDQ}
C {lab_pin.sym} 1920 1590 0 0 {name=l165 lab=repls}
C {lab_pin.sym} 1920 1560 0 0 {name=l166 lab=VSS}
T {level shift into the pmos pair} 1940 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1820 0 0 {name=Mfref W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1820 0 0 {name=l167 lab=iswing}
C {lab_pin.sym} 320 1790 0 0 {name=l168 lab=VDDQ}
C {lab_pin.sym} 320 1850 0 0 {name=l169 lab=refls}
C {lab_pin.sym} 320 1820 0 0 {name=l170 lab=VSS}
T {level shift, matches the other} 340 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1820 0 0 {name=Msrep W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1820 0 0 {name=l171 lab=bias}
C {lab_pin.sym} 640 1790 0 0 {name=l172 lab=repls}
C {lab_pin.sym} 640 1850 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 640 1820 0 0 {name=l174 lab=VSS}
T {20 ua shifter sink} 660 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1820 0 0 {name=Msref W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1820 0 0 {name=l175 lab=bias}
C {lab_pin.sym} 960 1790 0 0 {name=l176 lab=refls}
C {lab_pin.sym} 960 1850 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 960 1820 0 0 {name=l178 lab=VSS}
T {20 ua shifter sink} 980 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1820 0 0 {name=Motail W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 1820 0 0 {name=l179 lab=pbias}
C {lab_pin.sym} 1280 1790 0 0 {name=l180 lab=VDDQ}
C {lab_pin.sym} 1280 1850 0 0 {name=l181 lab=otail}
C {lab_pin.sym} 1280 1820 0 0 {name=l182 lab=VDDQ}
T {20 ua amplifier tail} 1300 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 1820 0 0 {name=Moa W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 1820 0 0 {name=l183 lab=repls}
C {lab_pin.sym} 1600 1790 0 0 {name=l184 lab=otail}
C {lab_pin.sym} 1600 1850 0 0 {name=l185 lab=omir}
C {lab_pin.sym} 1600 1820 0 0 {name=l186 lab=VDDQ}
T {low threshold pair, headroom} 1620 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1820 0 0 {name=Mob W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1820 0 0 {name=l187 lab=refls}
C {lab_pin.sym} 1920 1790 0 0 {name=l188 lab=otail}
C {lab_pin.sym} 1920 1850 0 0 {name=l189 lab=vswing}
C {lab_pin.sym} 1920 1820 0 0 {name=l190 lab=VDDQ}
T {low threshold pair, headroom} 1940 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2080 0 0 {name=Mma W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2080 0 0 {name=l191 lab=omir}
C {lab_pin.sym} 320 2050 0 0 {name=l192 lab=omir}
C {lab_pin.sym} 320 2110 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 320 2080 0 0 {name=l194 lab=VSS}
T {mirror load, long for gain} 340 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2080 0 0 {name=Mmb W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 2080 0 0 {name=l195 lab=omir}
C {lab_pin.sym} 640 2050 0 0 {name=l196 lab=vswing}
C {lab_pin.sym} 640 2110 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 640 2080 0 0 {name=l198 lab=VSS}
T {mirror load, long for gain} 660 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 2080 0 0 {name=Ccomp model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 2050 0 0 {name=l199 lab=vswing}
C {lab_pin.sym} 940 2110 0 0 {name=l200 lab=VSS}
T {dominant pole, holds the load gates} 980 2120 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=code[5:0]}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ib}
C {opin.sym} -200 80 0 0 {name=p3 lab=iswing}
C {opin.sym} -200 120 0 0 {name=p4 lab=bias}
C {opin.sym} -200 160 0 0 {name=p5 lab=vswing}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
