v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mip W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 320 -30 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {switches 100 ua on 0.2 v} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=Min W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 640 -30 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=VSS}
T {switches 100 ua on 0.2 v} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=Mtail W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 0 0 0 {name=l9 lab=bias}
C {lab_pin.sym} 960 -30 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 960 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=VSS}
T {fixed 100 ua slew current} 980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=Mlp W=2.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=vswing}
C {lab_pin.sym} 1280 -30 0 0 {name=l14 lab=VDDQ}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VDDQ}
T {triode load set by the replica} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 0 0 0 {name=Mln W=2.5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 0 0 0 {name=l17 lab=vswing}
C {lab_pin.sym} 1600 -30 0 0 {name=l18 lab=VDDQ}
C {lab_pin.sym} 1600 30 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 1600 0 0 0 {name=l20 lab=VDDQ}
T {triode load set by the replica} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 0 0 0 {name=Rlp W=1 L=28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l21 lab=VDDQ}
C {lab_pin.sym} 1900 30 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 1880 0 0 0 {name=l23 lab=VSS}
T {keeps the load linear near the rail} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 260 0 0 {name=Rln W=1 L=28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 230 0 0 {name=l24 lab=VDDQ}
C {lab_pin.sym} 300 290 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=VSS}
T {keeps the load linear near the rail} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 260 0 0 {name=Cp model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 620 290 0 0 {name=l28 lab=VSS}
T {sets the fine range} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 260 0 0 {name=Cn model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 940 290 0 0 {name=l30 lab=VSS}
T {sets the fine range} 980 300 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=bias}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vswing}
C {opin.sym} -200 160 0 0 {name=p5 lab=outp}
C {opin.sym} -200 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VDDQ}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
