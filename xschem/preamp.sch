v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -100 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -100 80 0 0 {name=p3 lab=ib}
C {opin.sym} -100 120 0 0 {name=p4 lab=outp}
C {opin.sym} -100 160 0 0 {name=p5 lab=outn}
C {iopin.sym} -100 200 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -100 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M1 W=32 L=0.35 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=VSS}
T {area for offset, gm for gain} 430 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 0 0 0 {name=M2 W=32 L=0.35 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 680 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 680 0 0 0 {name=l8 lab=VSS}
T {matches M1} 690 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 920 0 0 0 {name=R1 W=5.73 L=3.45 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=VDDQ}
C {lab_pin.sym} 920 30 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 900 0 0 0 {name=l11 lab=VSS}
T {sets gain and output common mode} 950 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1180 0 0 0 {name=R2 W=5.73 L=3.45 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -30 0 0 {name=l12 lab=VDDQ}
C {lab_pin.sym} 1180 30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1160 0 0 0 {name=l14 lab=VSS}
T {matches R1} 1210 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -30 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 1460 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=VSS}
T {unit of the tail mirror} 1470 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M4 W=2 L=0.5 nf=1 mult=40 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1680 0 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 1720 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1720 0 0 0 {name=l22 lab=VSS}
T {forty units give the 800 ua tail} 1730 -60 0 0 0.2 0.2 {}
C {capa.sym} 1960 0 0 0 {name=cw_outp m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1960 -30 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1960 30 0 0 {name=l24 lab=VSS}
T {route to the next stage} 1990 -60 0 0 0.2 0.2 {}
C {capa.sym} 2220 0 0 0 {name=cw_outn m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2220 -30 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 2220 30 0 0 {name=l26 lab=VSS}
T {route to the next stage} 2250 -60 0 0 0.2 0.2 {}
