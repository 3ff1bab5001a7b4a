v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ng[5:0]}
C {iopin.sym} -400 40 0 0 {name=p2 lab=pad}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDDQ}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 W=0.5 L=0.15 nf=1 mult=22 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ng[0]}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=mid0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {base finger, 22 units always on, every count half of pd_leg's so that two halves make one leg} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R0 W=0.35 L=10.3 model=res_high_po spiceprefix=X mult=22}
C {lab_pin.sym} 0 120 0 0 {name=l5 lab=mid0}
C {lab_pin.sym} 0 180 0 0 {name=l6 lab=pad}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=VSS}
T {base poly, 22 units} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=ng[1]}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=mid1}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l11 lab=VSS}
T {trim bit 0, half a unit} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=R1 W=0.35 L=23.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 120 0 0 {name=l12 lab=mid1}
C {lab_pin.sym} 300 180 0 0 {name=l13 lab=pad}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=VSS}
T {a half-width nfet is below the kit minimum, so the unit finger sits on poly 2.3 units long} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=ng[2]}
C {lab_pin.sym} 620 -30 0 0 {name=l16 lab=mid2}
C {lab_pin.sym} 620 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=VSS}
T {trim bit 1, 1 unit} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 150 0 0 {name=R2 W=0.35 L=10.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 120 0 0 {name=l19 lab=mid2}
C {lab_pin.sym} 600 180 0 0 {name=l20 lab=pad}
C {lab_pin.sym} 580 150 0 0 {name=l21 lab=VSS}
T {poly of trim bit 1} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=ng[3]}
C {lab_pin.sym} 920 -30 0 0 {name=l23 lab=mid3}
C {lab_pin.sym} 920 30 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l25 lab=VSS}
T {trim bit 2, 2 units} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 150 0 0 {name=R3 W=0.35 L=10.3 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 900 120 0 0 {name=l26 lab=mid3}
C {lab_pin.sym} 900 180 0 0 {name=l27 lab=pad}
C {lab_pin.sym} 880 150 0 0 {name=l28 lab=VSS}
T {poly of trim bit 2} 940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 0 0 0 {name=l29 lab=ng[4]}
C {lab_pin.sym} 1220 -30 0 0 {name=l30 lab=mid4}
C {lab_pin.sym} 1220 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l32 lab=VSS}
T {trim bit 3, 4 units} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 150 0 0 {name=R4 W=0.35 L=10.3 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 1200 120 0 0 {name=l33 lab=mid4}
C {lab_pin.sym} 1200 180 0 0 {name=l34 lab=pad}
C {lab_pin.sym} 1180 150 0 0 {name=l35 lab=VSS}
T {poly of trim bit 3} 1240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 0 0 0 {name=l36 lab=ng[5]}
C {lab_pin.sym} 1520 -30 0 0 {name=l37 lab=mid5}
C {lab_pin.sym} 1520 30 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l39 lab=VSS}
T {trim bit 4, 8 units} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 150 0 0 {name=R5 W=0.35 L=10.3 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1500 120 0 0 {name=l40 lab=mid5}
C {lab_pin.sym} 1500 180 0 0 {name=l41 lab=pad}
C {lab_pin.sym} 1480 150 0 0 {name=l42 lab=VSS}
T {poly of trim bit 4} 1540 130 0 0 0.2 0.2 {}
C {capa.sym} 1900 0 0 0 {name=cw_pad value=3f}
C {lab_pin.sym} 1900 -30 0 0 {name=l43 lab=pad}
C {lab_pin.sym} 1900 30 0 0 {name=l44 lab=VSS}
T {pad strap of the half leg} 1940 -20 0 0 0.2 0.2 {}
