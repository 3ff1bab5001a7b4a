v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=pd}
C {opin.sym} -100 40 0 0 {name=p2 lab=ib_pre_dq}
C {opin.sym} -100 80 0 0 {name=p3 lab=ib_pre_dqs}
C {opin.sym} -100 120 0 0 {name=p4 lab=ib_line_dq}
C {opin.sym} -100 160 0 0 {name=p5 lab=ib_line_dqs}
C {iopin.sym} -100 200 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -100 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 420 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=VSS}
T {unit device of the core} 430 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M2 W=4 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 680 30 0 0 {name=l7 lab=degen}
C {lab_pin.sym} 680 0 0 0 {name=l8 lab=VSS}
T {four units sets the gm ratio} 690 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 0 0 0 {name=R1 W=1.41 L=25.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=degen}
C {lab_pin.sym} 920 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 900 0 0 0 {name=l11 lab=VSS}
T {sets 20 ua with the core ratio} 950 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 0 0 0 {name=M3 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 1160 0 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 1200 -30 0 0 {name=l14 lab=VDDQ}
C {lab_pin.sym} 1200 0 0 0 {name=l15 lab=VDDQ}
T {low overdrive for output headroom} 1210 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=M4 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 30 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 1460 -30 0 0 {name=l18 lab=VDDQ}
C {lab_pin.sym} 1460 0 0 0 {name=l19 lab=VDDQ}
T {matches the diode} 1470 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=M5 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 30 0 0 {name=l20 lab=ib_line_dq}
C {lab_pin.sym} 1680 0 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 1720 -30 0 0 {name=l22 lab=VDDQ}
C {lab_pin.sym} 1720 0 0 0 {name=l23 lab=VDDQ}
T {one to one copy of the core} 1730 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 0 0 0 {name=M6 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 30 0 0 {name=l24 lab=ib_line_dqs}
C {lab_pin.sym} 1940 0 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 1980 -30 0 0 {name=l26 lab=VDDQ}
C {lab_pin.sym} 1980 0 0 0 {name=l27 lab=VDDQ}
T {one to one copy of the core} 1990 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 0 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2240 30 0 0 {name=l28 lab=rtop}
C {lab_pin.sym} 2200 0 0 0 {name=l29 lab=pd}
C {lab_pin.sym} 2240 -30 0 0 {name=l30 lab=VDDQ}
C {lab_pin.sym} 2240 0 0 0 {name=l31 lab=VDDQ}
T {series switch, small drop} 2250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R2 W=1.41 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l32 lab=rtop}
C {lab_pin.sym} 400 230 0 0 {name=l33 lab=nsup}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=VSS}
T {same poly as the preamp loads} 430 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=M8 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 170 0 0 {name=l35 lab=nsup}
C {lab_pin.sym} 640 200 0 0 {name=l36 lab=nsup}
C {lab_pin.sym} 680 230 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 680 200 0 0 {name=l38 lab=VSS}
T {same unit as the core} 690 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=M9 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 170 0 0 {name=l39 lab=psup}
C {lab_pin.sym} 900 200 0 0 {name=l40 lab=nsup}
C {lab_pin.sym} 940 230 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 940 200 0 0 {name=l42 lab=VSS}
T {one to one mirror} 950 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 200 0 0 {name=M10 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 230 0 0 {name=l43 lab=psup}
C {lab_pin.sym} 1160 200 0 0 {name=l44 lab=psup}
C {lab_pin.sym} 1200 170 0 0 {name=l45 lab=VDDQ}
C {lab_pin.sym} 1200 200 0 0 {name=l46 lab=VDDQ}
T {same unit as the core} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 200 0 0 {name=M11 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 230 0 0 {name=l47 lab=ib_pre_dq}
C {lab_pin.sym} 1420 200 0 0 {name=l48 lab=psup}
C {lab_pin.sym} 1460 170 0 0 {name=l49 lab=VDDQ}
C {lab_pin.sym} 1460 200 0 0 {name=l50 lab=VDDQ}
T {one to one copy of the branch} 1470 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 200 0 0 {name=M12 W=32 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 230 0 0 {name=l51 lab=ib_pre_dqs}
C {lab_pin.sym} 1680 200 0 0 {name=l52 lab=psup}
C {lab_pin.sym} 1720 170 0 0 {name=l53 lab=VDDQ}
C {lab_pin.sym} 1720 200 0 0 {name=l54 lab=VDDQ}
T {one to one copy of the branch} 1730 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 200 0 0 {name=M13 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 230 0 0 {name=l55 lab=kick}
C {lab_pin.sym} 1940 200 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 1980 170 0 0 {name=l57 lab=VDDQ}
C {lab_pin.sym} 1980 200 0 0 {name=l58 lab=VDDQ}
T {weak pull up, under 2 ua} 1990 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 200 0 0 {name=M14 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2240 170 0 0 {name=l59 lab=kick}
C {lab_pin.sym} 2200 200 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} 2240 230 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2240 200 0 0 {name=l62 lab=VSS}
T {overpowers the pull up when running} 2250 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 370 0 0 {name=l63 lab=pbias}
C {lab_pin.sym} 380 400 0 0 {name=l64 lab=kick}
C {lab_pin.sym} 420 430 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 420 400 0 0 {name=l66 lab=VSS}
T {injects start current} 430 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 400 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 430 0 0 {name=l67 lab=pd_b}
C {lab_pin.sym} 640 400 0 0 {name=l68 lab=pd}
C {lab_pin.sym} 680 370 0 0 {name=l69 lab=VDDQ}
C {lab_pin.sym} 680 400 0 0 {name=l70 lab=VDDQ}
T {minimum inverter} 690 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 400 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 370 0 0 {name=l71 lab=pd_b}
C {lab_pin.sym} 900 400 0 0 {name=l72 lab=pd}
C {lab_pin.sym} 940 430 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 940 400 0 0 {name=l74 lab=VSS}
T {minimum inverter} 950 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 400 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 430 0 0 {name=l75 lab=pbias}
C {lab_pin.sym} 1160 400 0 0 {name=l76 lab=pd_b}
C {lab_pin.sym} 1200 370 0 0 {name=l77 lab=VDDQ}
C {lab_pin.sym} 1200 400 0 0 {name=l78 lab=VDDQ}
T {shuts the mirrors off} 1210 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 370 0 0 {name=l79 lab=nbias}
C {lab_pin.sym} 1420 400 0 0 {name=l80 lab=pd}
C {lab_pin.sym} 1460 430 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1460 400 0 0 {name=l82 lab=VSS}
T {holds the core at zero} 1470 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 370 0 0 {name=l83 lab=kick}
C {lab_pin.sym} 1680 400 0 0 {name=l84 lab=pd}
C {lab_pin.sym} 1720 430 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1720 400 0 0 {name=l86 lab=VSS}
T {keeps start-up idle} 1730 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 400 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 430 0 0 {name=l87 lab=psup}
C {lab_pin.sym} 1940 400 0 0 {name=l88 lab=pd_b}
C {lab_pin.sym} 1980 370 0 0 {name=l89 lab=VDDQ}
C {lab_pin.sym} 1980 400 0 0 {name=l90 lab=VDDQ}
T {shuts the supply mirrors off} 1990 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 400 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2240 370 0 0 {name=l91 lab=nsup}
C {lab_pin.sym} 2200 400 0 0 {name=l92 lab=pd}
C {lab_pin.sym} 2240 430 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2240 400 0 0 {name=l94 lab=VSS}
T {holds the supply branch at zero} 2250 340 0 0 0.2 0.2 {}
