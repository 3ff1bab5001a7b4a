v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=swap}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=ck}
C {iopin.sym} -400 -440 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -400 -400 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MSWP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -300 0 0 {name=l1 lab=VDDQ}
T {swapb drives four gates of the chopper} 160 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -330 0 0 {name=l2 lab=VDDQ}
C {lab_pin.sym} 80 -300 0 0 {name=l3 lab=swap}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MSWN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 120 -170 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=swap}
N 120 -270 120 -250 {}
N 120 -250 120 -230 {}
N 120 -250 300 -250 {}
N 300 -250 300 0 {}
N 300 0 300 200 {}
N 300 200 300 500 {}
N 300 500 300 700 {}
N 300 0 380 0 {}
N 300 200 380 200 {}
N 300 500 380 500 {}
N 300 700 380 700 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MCN0 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 1 {name=MCP0 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VDDQ}
C {lab_pin.sym} 560 0 0 0 {name=l9 lab=swap}
N 420 -30 520 -30 {}
N 420 30 520 30 {}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=inp}
T {chopper switches, all four alike and wide, so the input pair's gates stay held through the kickback} 600 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MCP1 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 200 0 0 {name=l11 lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 1 {name=MCN1 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 200 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 560 200 0 0 {name=l13 lab=swap}
N 420 170 520 170 {}
N 420 230 520 230 {}
C {lab_pin.sym} 420 170 0 0 {name=l14 lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MCN2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 500 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 540 500 0 1 {name=MCP2 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 500 0 0 {name=l16 lab=VDDQ}
C {lab_pin.sym} 560 500 0 0 {name=l17 lab=swap}
N 420 470 520 470 {}
N 420 530 520 530 {}
C {lab_pin.sym} 420 470 0 0 {name=l18 lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MCP3 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 700 0 0 {name=l19 lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 540 700 0 1 {name=MCN3 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 700 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 560 700 0 0 {name=l21 lab=swap}
N 420 670 520 670 {}
N 420 730 520 730 {}
C {lab_pin.sym} 420 670 0 0 {name=l22 lab=inp}
N 520 30 650 30 {}
N 520 230 650 230 {}
N 650 30 650 230 {}
N 650 230 650 300 {}
N 650 300 880 300 {}
N 520 530 650 530 {}
N 520 730 650 730 {}
N 650 530 650 730 {}
N 650 730 1450 730 {}
N 1450 730 1450 300 {}
N 1450 300 1260 300 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 300 0 0 {name=l23 lab=VSS}
T {4 um2 a side for offset} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 1 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 450 0 0 {name=MT W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1070 450 0 0 {name=l25 lab=VSS}
T {tail sets the decision time} 1110 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1030 450 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 1070 480 0 0 {name=l27 lab=VSS}
N 920 330 920 400 {}
N 920 400 1070 400 {}
N 1070 400 1220 400 {}
N 1220 330 1220 400 {}
N 1070 400 1070 420 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 150 0 0 {name=l28 lab=VSS}
T {latch fast, its offset divided by the pair gain} 620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 150 0 1 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 150 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 0 0 0 {name=l30 lab=VDDQ}
C {lab_pin.sym} 920 -30 0 0 {name=l31 lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 1 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 0 0 0 {name=l32 lab=VDDQ}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=VDDQ}
N 920 30 920 100 {}
N 920 100 920 120 {}
N 1220 30 1220 50 {}
N 1220 50 1220 120 {}
N 850 0 880 0 {}
N 850 150 880 150 {}
N 850 0 850 50 {}
N 850 50 850 150 {}
N 1220 50 850 50 {}
N 1260 0 1290 0 {}
N 1260 150 1290 150 {}
N 1290 0 1290 100 {}
N 1290 100 1290 150 {}
N 920 100 1290 100 {}
N 920 180 920 225 {}
N 920 225 920 270 {}
N 1220 180 1220 225 {}
N 1220 225 1220 270 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 0 0 0 {name=l34 lab=VDDQ}
T {minimum precharge} 580 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l35 lab=VDDQ}
C {lab_pin.sym} 680 0 0 0 {name=l36 lab=ck}
N 720 30 920 30 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 1 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 0 0 0 {name=l37 lab=VDDQ}
C {lab_pin.sym} 1420 -30 0 0 {name=l38 lab=VDDQ}
C {lab_pin.sym} 1460 0 0 0 {name=l39 lab=ck}
N 1220 30 1420 30 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 195 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 195 0 0 {name=l40 lab=VDDQ}
C {lab_pin.sym} 780 165 0 0 {name=l41 lab=VDDQ}
C {lab_pin.sym} 740 195 0 0 {name=l42 lab=ck}
N 780 225 920 225 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 195 0 1 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 195 0 0 {name=l43 lab=VDDQ}
C {lab_pin.sym} 1360 165 0 0 {name=l44 lab=VDDQ}
C {lab_pin.sym} 1400 195 0 0 {name=l45 lab=ck}
N 1220 225 1360 225 {}
N 1290 0 1290 -150 {}
N 1290 -150 1600 -150 {}
N 1600 -150 1740 -150 {}
N 1600 -150 1600 -120 {}
C {capa.sym} 1600 -90 0 0 {name=cw_om value=2f}
C {lab_pin.sym} 1600 -60 0 0 {name=l46 lab=VSS}
N 1420 30 1600 30 {}
N 1600 30 1700 30 {}
N 1600 30 1600 60 {}
C {capa.sym} 1600 90 0 0 {name=cw_op value=2f}
C {lab_pin.sym} 1600 120 0 0 {name=l47 lab=VSS}
T {wire to the sr latch, alike on both sides} 1480 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=IAP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -200 0 0 {name=l48 lab=VDDQ}
T {buffers load both latch nodes alike and drive the logic's synchronisers} 1840 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -230 0 0 {name=l49 lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=IAN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -100 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1820 -70 0 0 {name=l51 lab=VSS}
N 1740 -200 1740 -150 {}
N 1740 -150 1740 -100 {}
N 1740 -200 1780 -200 {}
N 1740 -100 1780 -100 {}
N 1820 -170 1820 -150 {}
N 1820 -150 1820 -130 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=IBP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 250 0 0 {name=l52 lab=VDDQ}
C {lab_pin.sym} 1820 220 0 0 {name=l53 lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1800 350 0 0 {name=IBN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 350 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1820 380 0 0 {name=l55 lab=VSS}
N 1700 30 1700 310 {}
N 1700 310 1740 310 {}
N 1740 250 1740 310 {}
N 1740 310 1740 350 {}
N 1740 250 1780 250 {}
N 1740 350 1780 350 {}
N 1820 280 1820 300 {}
N 1820 300 1820 320 {}
N 1820 -150 1940 -150 {}
N 1820 300 1940 300 {}
C {opin.sym} 1940 -150 0 0 {name=p5 lab=out_p}
C {opin.sym} 1940 300 0 0 {name=p8 lab=out_n}
T {both outputs rest low in precharge and one rises on a decision, which the logic waits for} 1840 -400 0 0 0.2 0.2 {}
N 1940 -150 1940 -120 {}
C {capa.sym} 1940 -90 0 0 {name=cw_out_p value=2f}
C {lab_pin.sym} 1940 -60 0 0 {name=l56 lab=VSS}
N 1940 300 1940 330 {}
C {capa.sym} 1940 360 0 0 {name=cw_out_n value=2f}
C {lab_pin.sym} 1940 390 0 0 {name=l57 lab=VSS}
T {wire to the logic, alike on both outputs} 1980 -100 0 0 0.2 0.2 {}
