v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum, light data load} 80 -170 0 0 0.25 0.25 {}
T {series nmos widened,
reset holds qb high} 440 -180 0 0 0.25 0.25 {}
T {weak keeper, minimum} 660 180 0 0 0.25 0.25 {}
T {keeper switch, minimum} 330 350 0 0 0.25 0.25 {}
N 60 0 130 0 {}
N 130 -40 130 0 {}
N 130 0 130 40 {}
N 60 -120 160 -120 {}
N 160 -120 160 -80 {}
N 60 120 160 120 {}
N 160 80 160 120 {}
N 190 -40 190 0 {}
N 190 0 190 40 {}
N 190 40 190 240 {}
N 190 0 280 0 {}
N 280 -100 280 0 {}
N 280 0 280 20 {}
N 190 240 370 240 {}
N 370 200 370 240 {}
N 370 240 370 280 {}
N 60 -200 360 -200 {}
N 360 -200 360 -100 {}
N 360 -100 380 -100 {}
N 320 -70 320 -40 {}
N 320 -40 320 -10 {}
N 420 -70 420 -40 {}
N 320 -40 420 -40 {}
N 420 -40 640 -40 {}
N 640 -40 720 -40 {}
N 640 -40 640 140 {}
N 640 140 640 260 {}
N 320 50 320 80 {}
N 600 170 600 200 {}
N 600 200 600 230 {}
N 430 200 600 200 {}
N 430 200 430 280 {}
C {ipin.sym} 60 0 0 0 {name=p1 lab=d}
C {ipin.sym} 60 120 0 0 {name=p2 lab=ck}
C {ipin.sym} 60 -120 0 0 {name=p3 lab=ckb}
C {ipin.sym} 60 -200 0 0 {name=p4 lab=rst_n}
C {opin.sym} 720 -40 0 0 {name=p5 lab=qb}
C {iopin.sym} 60 360 0 1 {name=p6 lab=VDDQ}
C {iopin.sym} 60 400 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 1 1 {name=Mtn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 40 3 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -60 3 1 {name=Mtp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 -40 1 1 {name=l2 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=Mna W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 20 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 110 0 0 {name=Mnb W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 110 0 0 {name=l4 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 320 140 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 110 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=Mpa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -130 0 1 {name=l7 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 320 -100 0 1 {name=l8 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=Mpb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 1 {name=l9 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 420 -100 0 1 {name=l10 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 1 {name=Mkn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 290 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 260 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 140 0 1 {name=Mkp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 110 0 0 {name=l13 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 600 140 0 0 {name=l14 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 3 0 {name=Mhn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 320 3 1 {name=l15 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 400 280 3 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 180 1 0 {name=Mhp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 160 1 1 {name=l17 sig_type=std_logic lab=ck}
C {lab_pin.sym} 400 200 1 1 {name=l18 sig_type=std_logic lab=VDDQ}
