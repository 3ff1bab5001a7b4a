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
T {same input load as clkbuf} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mip W=6 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDDQ}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDQ}
T {same input load as clkbuf} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mon W=3.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {quarter of clkbuf output stage} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mop W=7 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=VDDQ}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDDQ}
T {quarter of clkbuf output stage} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mdmn W=10.5 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=dmid}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=mid}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {dummy, restores clkbuf stage fanout} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mdmp W=21 L=0.15 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=dmid}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=VDDQ}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDDQ}
T {dummy, restores clkbuf stage fanout} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mdyn W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=dy}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=y}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=VSS}
T {dummy, quarter of spine gate load} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=Mdyp W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 280 0 0 {name=l29 lab=dy}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=y}
C {lab_pin.sym} 420 220 0 0 {name=l31 lab=VDDQ}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=VDDQ}
T {dummy, quarter of spine gate load} 440 290 0 0 0.2 0.2 {}
C {capa.sym} 800 250 0 0 {name=cw_mid value=1f}
C {lab_pin.sym} 800 220 0 0 {name=l33 lab=mid}
C {lab_pin.sym} 800 280 0 0 {name=l34 lab=VSS}
T {short local wire} 840 290 0 0 0.2 0.2 {}
C {capa.sym} 1200 250 0 0 {name=cw_stub value=20f}
C {lab_pin.sym} 1200 220 0 0 {name=l35 lab=y}
C {lab_pin.sym} 1200 280 0 0 {name=l36 lab=VSS}
T {matching stub, quarter of spine wire} 1240 290 0 0 0.2 0.2 {}
