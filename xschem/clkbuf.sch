v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p_a lab=a}
C {opin.sym} -600 -260 0 0 {name=p_y lab=y}
C {iopin.sym} -600 -220 0 0 {name=p_VDDQ lab=VDDQ}
C {iopin.sym} -600 -180 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Min W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {fanout four into output stage} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mip W=6 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDDQ}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDQ}
T {fanout four into output stage} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mon W=14 L=0.15 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {drives the byte spine} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mop W=28 L=0.15 nf=14 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=VDDQ}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDDQ}
T {drives the byte spine} 1240 40 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=cw_mid value=1f}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=VSS}
T {short local wire} 1640 40 0 0 0.2 0.2 {}
