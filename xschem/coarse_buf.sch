v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1p W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 320 -30 0 0 {name=l2 lab=VDDQ}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VDDQ}
T {sets the coarse step with M2} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 640 -30 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=VSS}
T {sets the coarse step with M2} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=M2p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 0 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 960 -30 0 0 {name=l10 lab=VDDQ}
C {lab_pin.sym} 960 30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=VDDQ}
T {drives the next buffer and a mux input} 980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M2n W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 1280 -30 0 0 {name=l14 lab=y}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {drives the next buffer and a mux input} 1300 40 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {opin.sym} -200 40 0 0 {name=p2 lab=y}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDDQ}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
