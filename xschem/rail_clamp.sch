v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 kohm and 2 pF, about 100 ns, so an HBM edge
of a few ns fires the clamp and a 1 us supply ramp
leaves trigger within 0.2 V of VDDQ} 0 240 0 0 0.25 0.25 {}
T {strong M1 sets stage1 within a nanosecond of a fast edge
and weak M2 lets Chold fall over some hundred ns,
so the clamp holds through the decay after trigger recovers
stage1 starts low on a supply ramp and M1 stays off there} 200 -320 0 0 0.25 0.25 {}
T {small, loads stage1 little against Chold} 420 240 0 0 0.25 0.25 {}
T {charge the bigFET gate, about 6 pF, in a few ns} 580 280 0 0 0.25 0.25 {}
T {3840 um holds VDDQ near 1.5 V at the 1.3 A peak
of a 2 kV HBM event, L 0.18 keeps its leakage down} 760 -120 0 0 0.25 0.25 {}
N 0 -200 820 -200 {}
N 0 200 820 200 {}
N 100 -200 100 -130 {}
N 100 -70 100 0 {}
N 100 0 100 70 {}
N 100 130 100 200 {}
N 100 0 220 0 {}
N 220 -60 220 0 {}
N 220 0 220 60 {}
N 260 -200 260 -90 {}
N 260 90 260 200 {}
N 260 -30 260 0 {}
N 260 0 260 30 {}
N 260 0 340 0 {}
N 340 0 460 0 {}
N 340 0 340 70 {}
N 340 130 340 200 {}
N 460 -60 460 0 {}
N 460 0 460 60 {}
N 500 -200 500 -90 {}
N 500 90 500 200 {}
N 500 -30 500 0 {}
N 500 0 500 30 {}
N 500 0 620 0 {}
N 620 -60 620 0 {}
N 620 0 620 60 {}
N 660 -200 660 -90 {}
N 660 90 660 200 {}
N 660 -30 660 0 {}
N 660 0 660 30 {}
N 660 0 780 0 {}
N 820 -200 820 -30 {}
N 820 30 820 200 {}
C {iopin.sym} 0 -200 0 1 {name=p1 lab=VDDQ}
C {iopin.sym} 0 200 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 -100 0 0 {name=R1 W=0.69 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -100 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=M1 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -60 0 1 {name=l2 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=M2 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 100 0 0 {name=Chold model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=M3 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -60 0 1 {name=l4 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 60 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -60 0 0 {name=M5 W=96 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -60 0 1 {name=l6 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=M6 W=24 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 60 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M7 W=3840 L=0.18 nf=192 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
