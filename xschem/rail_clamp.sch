v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 0 0 0 {name=R1 W=0.69 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l_R1_P sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 280 0 0 0 {name=l_R1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l_C1_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=M1 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 -30 0 0 {name=l_M1_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 600 0 0 0 {name=l_M1_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 0 {name=l_M2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l_M2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 0 0 0 {name=Chold model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l_Chold_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l_M3_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1020 0 0 0 {name=l_M3_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 30 0 0 {name=l_M4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 0 0 0 {name=l_M4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M5 W=96 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -30 0 0 {name=l_M5_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1300 0 0 0 {name=l_M5_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=M6 W=24 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 30 0 0 {name=l_M6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 0 0 0 {name=l_M6_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M7 W=3840 L=0.18 nf=192 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -30 0 0 {name=l_M7_D sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1580 30 0 0 {name=l_M7_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l_M7_B sig_type=std_logic lab=VSS}
N 1440 -30 1440 -80 {}
N 1540 0 1540 -80 {}
N 1300 30 1300 80 {}
N 200 -80 200 80 {}
N 200 -80 1440 -80 {}
N 1440 -80 1540 -80 {}
N 200 80 1300 80 {}
N 740 -30 740 -100 {}
N 860 -30 860 -100 {}
N 980 0 980 -100 {}
N 1120 0 1120 -100 {}
N 600 30 600 100 {}
N 180 -100 180 100 {}
N 180 -100 740 -100 {}
N 740 -100 860 -100 {}
N 860 -100 980 -100 {}
N 980 -100 1120 -100 {}
N 180 100 600 100 {}
N 1160 -30 1160 -120 {}
N 1260 0 1260 -120 {}
N 1400 0 1400 -120 {}
N 1020 30 1020 120 {}
N 160 -120 160 120 {}
N 160 -120 1160 -120 {}
N 1160 -120 1260 -120 {}
N 1260 -120 1400 -120 {}
N 160 120 1020 120 {}
N 440 -30 440 -140 {}
N 560 0 560 -140 {}
N 700 0 700 -140 {}
N 300 30 300 140 {}
N 140 -140 140 140 {}
N 140 -140 440 -140 {}
N 440 -140 560 -140 {}
N 560 -140 700 -140 {}
N 140 140 300 140 {}
C {iopin.sym} 60 180 0 0 {name=p1 lab=VDDQ}
C {iopin.sym} 20 180 0 0 {name=p2 lab=VSS}
T {R1, C1: 50 kohm and 2 pF, about 100 ns, so an HBM edge of a few ns fires the clamp and a 1 us supply ramp leaves trigger within 0.2 V of VDDQ} 300 220 0 0 0.25 0.25 {}
T {M1, M2, Chold: strong M1 sets stage1 within a nanosecond of a fast edge, weak M2 lets Chold fall over some hundred ns, so the clamp holds through the event's decay after trigger recovers} 300 250 0 0 0.25 0.25 {}
T {M1, M2, Chold: stage1 starts low on a supply ramp and M1 stays off, so the hold never sets there} 300 280 0 0 0.25 0.25 {}
T {M3, M4: small, loads stage1 little against Chold} 300 310 0 0 0.25 0.25 {}
T {M5, M6: charge the bigFET gate, about 6 pF, in a few ns} 300 340 0 0 0.25 0.25 {}
T {M7: 3840 um holds VDDQ near 1.5 V at the 1.3 A peak of a 2 kV HBM event, L 0.18 keeps its leakage down} 300 370 0 0 0.25 0.25 {}
T {drawn by xschem/draw.tcl from xschem/src/rail_clamp.tcl} 300 -220 0 0 0.25 0.25 {}
