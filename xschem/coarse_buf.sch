v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 0 0 0 {name=p1 lab=a}
C {opin.sym} 560 0 0 0 {name=p2 lab=y}
C {iopin.sym} 60 -180 0 1 {name=p3 lab=VDDQ}
C {iopin.sym} 60 180 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1n W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M2p W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M2n W=3.2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -100 0 1 {name=l1 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 420 -100 0 1 {name=l2 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 220 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 60 0 180 0 {lab=a}
N 180 -100 180 100 {lab=a}
N 220 -70 220 70 {lab=mid}
N 220 0 380 0 {lab=mid}
N 380 -100 380 100 {lab=mid}
N 420 -70 420 70 {lab=y}
N 420 0 560 0 {lab=y}
N 60 -180 420 -180 {lab=VDDQ}
N 220 -180 220 -130 {lab=VDDQ}
N 420 -180 420 -130 {lab=VDDQ}
N 60 180 420 180 {lab=VSS}
N 220 130 220 180 {lab=VSS}
N 420 130 420 180 {lab=VSS}
T {M1p, M1n: first inverter, half the
strength of the second, so the pair
sets one coarse step} 120 -320 0 0 0.25 0.25 {}
T {M1n: lvt at 0.4 of M1p, the same
ratio as the output inverter} 120 220 0 0 0.25 0.25 {}
T {M2p: two fingers of 4 um, drives
the next buffer and a mux input} 380 -320 0 0 0.25 0.25 {}
T {M2n: lvt at 0.4 of M2p} 380 220 0 0 0.25 0.25 {}
