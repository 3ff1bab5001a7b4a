v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Ms0bp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=s[0]}
C {lab_pin.sym} 320 -30 0 0 {name=l2 lab=VDDQ}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=s0b}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VDDQ}
T {static select, minimum} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=Ms0bn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=s[0]}
C {lab_pin.sym} 640 -30 0 0 {name=l6 lab=s0b}
C {lab_pin.sym} 640 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l8 lab=VSS}
T {static select, minimum} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=Ms1bp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 0 0 0 {name=l9 lab=s[1]}
C {lab_pin.sym} 960 -30 0 0 {name=l10 lab=VDDQ}
C {lab_pin.sym} 960 30 0 0 {name=l11 lab=s1b}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=VDDQ}
T {static select, minimum} 980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=Ms1bn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=s[1]}
C {lab_pin.sym} 1280 -30 0 0 {name=l14 lab=s1b}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {static select, minimum} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 0 0 0 {name=Md0pa W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 0 0 0 {name=l17 lab=s[1]}
C {lab_pin.sym} 1600 -30 0 0 {name=l18 lab=VDDQ}
C {lab_pin.sym} 1600 30 0 0 {name=l19 lab=dm0}
C {lab_pin.sym} 1600 0 0 0 {name=l20 lab=VDDQ}
T {static decode, minimum} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=Md0pb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 0 0 0 {name=l21 lab=s[0]}
C {lab_pin.sym} 1920 -30 0 0 {name=l22 lab=dm0}
C {lab_pin.sym} 1920 30 0 0 {name=l23 lab=en0}
C {lab_pin.sym} 1920 0 0 0 {name=l24 lab=VDDQ}
T {static decode, minimum} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=Md0na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 260 0 0 {name=l25 lab=s[1]}
C {lab_pin.sym} 320 230 0 0 {name=l26 lab=en0}
C {lab_pin.sym} 320 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 260 0 0 {name=l28 lab=VSS}
T {static decode, minimum} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=Md0nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 260 0 0 {name=l29 lab=s[0]}
C {lab_pin.sym} 640 230 0 0 {name=l30 lab=en0}
C {lab_pin.sym} 640 290 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 640 260 0 0 {name=l32 lab=VSS}
T {static decode, minimum} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 260 0 0 {name=Me0p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 260 0 0 {name=l33 lab=en0}
C {lab_pin.sym} 960 230 0 0 {name=l34 lab=VDDQ}
C {lab_pin.sym} 960 290 0 0 {name=l35 lab=enb0}
C {lab_pin.sym} 960 260 0 0 {name=l36 lab=VDDQ}
T {static enable, minimum} 980 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=Me0n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 260 0 0 {name=l37 lab=en0}
C {lab_pin.sym} 1280 230 0 0 {name=l38 lab=enb0}
C {lab_pin.sym} 1280 290 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=VSS}
T {static enable, minimum} 1300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 260 0 0 {name=Md1pa W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 260 0 0 {name=l41 lab=s[1]}
C {lab_pin.sym} 1600 230 0 0 {name=l42 lab=VDDQ}
C {lab_pin.sym} 1600 290 0 0 {name=l43 lab=dm1}
C {lab_pin.sym} 1600 260 0 0 {name=l44 lab=VDDQ}
T {static decode, minimum} 1620 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 260 0 0 {name=Md1pb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 260 0 0 {name=l45 lab=s0b}
C {lab_pin.sym} 1920 230 0 0 {name=l46 lab=dm1}
C {lab_pin.sym} 1920 290 0 0 {name=l47 lab=en1}
C {lab_pin.sym} 1920 260 0 0 {name=l48 lab=VDDQ}
T {static decode, minimum} 1940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=Md1na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 520 0 0 {name=l49 lab=s[1]}
C {lab_pin.sym} 320 490 0 0 {name=l50 lab=en1}
C {lab_pin.sym} 320 550 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 320 520 0 0 {name=l52 lab=VSS}
T {static decode, minimum} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=Md1nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 520 0 0 {name=l53 lab=s0b}
C {lab_pin.sym} 640 490 0 0 {name=l54 lab=en1}
C {lab_pin.sym} 640 550 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 640 520 0 0 {name=l56 lab=VSS}
T {static decode, minimum} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 520 0 0 {name=Me1p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 520 0 0 {name=l57 lab=en1}
C {lab_pin.sym} 960 490 0 0 {name=l58 lab=VDDQ}
C {lab_pin.sym} 960 550 0 0 {name=l59 lab=enb1}
C {lab_pin.sym} 960 520 0 0 {name=l60 lab=VDDQ}
T {static enable, minimum} 980 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=Me1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 520 0 0 {name=l61 lab=en1}
C {lab_pin.sym} 1280 490 0 0 {name=l62 lab=enb1}
C {lab_pin.sym} 1280 550 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 520 0 0 {name=l64 lab=VSS}
T {static enable, minimum} 1300 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 520 0 0 {name=Md2pa W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 520 0 0 {name=l65 lab=s1b}
C {lab_pin.sym} 1600 490 0 0 {name=l66 lab=VDDQ}
C {lab_pin.sym} 1600 550 0 0 {name=l67 lab=dm2}
C {lab_pin.sym} 1600 520 0 0 {name=l68 lab=VDDQ}
T {static decode, minimum} 1620 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 520 0 0 {name=Md2pb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 520 0 0 {name=l69 lab=s[0]}
C {lab_pin.sym} 1920 490 0 0 {name=l70 lab=dm2}
C {lab_pin.sym} 1920 550 0 0 {name=l71 lab=en2}
C {lab_pin.sym} 1920 520 0 0 {name=l72 lab=VDDQ}
T {static decode, minimum} 1940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=Md2na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 780 0 0 {name=l73 lab=s1b}
C {lab_pin.sym} 320 750 0 0 {name=l74 lab=en2}
C {lab_pin.sym} 320 810 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 320 780 0 0 {name=l76 lab=VSS}
T {static decode, minimum} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 780 0 0 {name=Md2nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 780 0 0 {name=l77 lab=s[0]}
C {lab_pin.sym} 640 750 0 0 {name=l78 lab=en2}
C {lab_pin.sym} 640 810 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 640 780 0 0 {name=l80 lab=VSS}
T {static decode, minimum} 660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 780 0 0 {name=Me2p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 780 0 0 {name=l81 lab=en2}
C {lab_pin.sym} 960 750 0 0 {name=l82 lab=VDDQ}
C {lab_pin.sym} 960 810 0 0 {name=l83 lab=enb2}
C {lab_pin.sym} 960 780 0 0 {name=l84 lab=VDDQ}
T {static enable, minimum} 980 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=Me2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 780 0 0 {name=l85 lab=en2}
C {lab_pin.sym} 1280 750 0 0 {name=l86 lab=enb2}
C {lab_pin.sym} 1280 810 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1280 780 0 0 {name=l88 lab=VSS}
T {static enable, minimum} 1300 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 780 0 0 {name=Md3pa W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 780 0 0 {name=l89 lab=s1b}
C {lab_pin.sym} 1600 750 0 0 {name=l90 lab=VDDQ}
C {lab_pin.sym} 1600 810 0 0 {name=l91 lab=dm3}
C {lab_pin.sym} 1600 780 0 0 {name=l92 lab=VDDQ}
T {static decode, minimum} 1620 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 780 0 0 {name=Md3pb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 780 0 0 {name=l93 lab=s0b}
C {lab_pin.sym} 1920 750 0 0 {name=l94 lab=dm3}
C {lab_pin.sym} 1920 810 0 0 {name=l95 lab=en3}
C {lab_pin.sym} 1920 780 0 0 {name=l96 lab=VDDQ}
T {static decode, minimum} 1940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=Md3na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1040 0 0 {name=l97 lab=s1b}
C {lab_pin.sym} 320 1010 0 0 {name=l98 lab=en3}
C {lab_pin.sym} 320 1070 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 320 1040 0 0 {name=l100 lab=VSS}
T {static decode, minimum} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1040 0 0 {name=Md3nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1040 0 0 {name=l101 lab=s0b}
C {lab_pin.sym} 640 1010 0 0 {name=l102 lab=en3}
C {lab_pin.sym} 640 1070 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 640 1040 0 0 {name=l104 lab=VSS}
T {static decode, minimum} 660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1040 0 0 {name=Me3p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1040 0 0 {name=l105 lab=en3}
C {lab_pin.sym} 960 1010 0 0 {name=l106 lab=VDDQ}
C {lab_pin.sym} 960 1070 0 0 {name=l107 lab=enb3}
C {lab_pin.sym} 960 1040 0 0 {name=l108 lab=VDDQ}
T {static enable, minimum} 980 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=Me3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 1040 0 0 {name=l109 lab=en3}
C {lab_pin.sym} 1280 1010 0 0 {name=l110 lab=enb3}
C {lab_pin.sym} 1280 1070 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1280 1040 0 0 {name=l112 lab=VSS}
T {static enable, minimum} 1300 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1040 0 0 {name=Mb0p W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 1040 0 0 {name=l113 lab=a[0]}
C {lab_pin.sym} 1600 1010 0 0 {name=l114 lab=VDDQ}
C {lab_pin.sym} 1600 1070 0 0 {name=l115 lab=ab0}
C {lab_pin.sym} 1600 1040 0 0 {name=l116 lab=VDDQ}
T {light tap load, same every tap} 1620 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1040 0 0 {name=Mb0n W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1040 0 0 {name=l117 lab=a[0]}
C {lab_pin.sym} 1920 1010 0 0 {name=l118 lab=ab0}
C {lab_pin.sym} 1920 1070 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1920 1040 0 0 {name=l120 lab=VSS}
T {light tap load, same every tap} 1940 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=Mt0pa W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1300 0 0 {name=l121 lab=ab0}
C {lab_pin.sym} 320 1270 0 0 {name=l122 lab=VDDQ}
C {lab_pin.sym} 320 1330 0 0 {name=l123 lab=tp0}
C {lab_pin.sym} 320 1300 0 0 {name=l124 lab=VDDQ}
T {stacked pull-up drives the output} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1300 0 0 {name=Mt0pe W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1300 0 0 {name=l125 lab=enb0}
C {lab_pin.sym} 640 1270 0 0 {name=l126 lab=tp0}
C {lab_pin.sym} 640 1330 0 0 {name=l127 lab=y}
C {lab_pin.sym} 640 1300 0 0 {name=l128 lab=VDDQ}
T {stacked pull-up drives the output} 660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1300 0 0 {name=Mt0ne W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1300 0 0 {name=l129 lab=en0}
C {lab_pin.sym} 960 1270 0 0 {name=l130 lab=y}
C {lab_pin.sym} 960 1330 0 0 {name=l131 lab=tn0}
C {lab_pin.sym} 960 1300 0 0 {name=l132 lab=VSS}
T {stacked pull-down drives the output} 980 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=Mt0na W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 1300 0 0 {name=l133 lab=ab0}
C {lab_pin.sym} 1280 1270 0 0 {name=l134 lab=tn0}
C {lab_pin.sym} 1280 1330 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1280 1300 0 0 {name=l136 lab=VSS}
T {stacked pull-down drives the output} 1300 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1300 0 0 {name=Mb1p W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 1300 0 0 {name=l137 lab=a[1]}
C {lab_pin.sym} 1600 1270 0 0 {name=l138 lab=VDDQ}
C {lab_pin.sym} 1600 1330 0 0 {name=l139 lab=ab1}
C {lab_pin.sym} 1600 1300 0 0 {name=l140 lab=VDDQ}
T {light tap load, same every tap} 1620 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1300 0 0 {name=Mb1n W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1300 0 0 {name=l141 lab=a[1]}
C {lab_pin.sym} 1920 1270 0 0 {name=l142 lab=ab1}
C {lab_pin.sym} 1920 1330 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1920 1300 0 0 {name=l144 lab=VSS}
T {light tap load, same every tap} 1940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=Mt1pa W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1560 0 0 {name=l145 lab=ab1}
C {lab_pin.sym} 320 1530 0 0 {name=l146 lab=VDDQ}
C {lab_pin.sym} 320 1590 0 0 {name=l147 lab=tp1}
C {lab_pin.sym} 320 1560 0 0 {name=l148 lab=VDDQ}
T {stacked pull-up drives the output} 340 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1560 0 0 {name=Mt1pe W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1560 0 0 {name=l149 lab=enb1}
C {lab_pin.sym} 640 1530 0 0 {name=l150 lab=tp1}
C {lab_pin.sym} 640 1590 0 0 {name=l151 lab=y}
C {lab_pin.sym} 640 1560 0 0 {name=l152 lab=VDDQ}
T {stacked pull-up drives the output} 660 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1560 0 0 {name=Mt1ne W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1560 0 0 {name=l153 lab=en1}
C {lab_pin.sym} 960 1530 0 0 {name=l154 lab=y}
C {lab_pin.sym} 960 1590 0 0 {name=l155 lab=tn1}
C {lab_pin.sym} 960 1560 0 0 {name=l156 lab=VSS}
T {stacked pull-down drives the output} 980 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=Mt1na W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 1560 0 0 {name=l157 lab=ab1}
C {lab_pin.sym} 1280 1530 0 0 {name=l158 lab=tn1}
C {lab_pin.sym} 1280 1590 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1280 1560 0 0 {name=l160 lab=VSS}
T {stacked pull-down drives the output} 1300 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1560 0 0 {name=Mb2p W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 1560 0 0 {name=l161 lab=a[2]}
C {lab_pin.sym} 1600 1530 0 0 {name=l162 lab=VDDQ}
C {lab_pin.sym} 1600 1590 0 0 {name=l163 lab=ab2}
C {lab_pin.sym} 1600 1560 0 0 {name=l164 lab=VDDQ}
T {light tap load, same every tap} 1620 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1560 0 0 {name=Mb2n W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1560 0 0 {name=l165 lab=a[2]}
C {lab_pin.sym} 1920 1530 0 0 {name=l166 lab=ab2}
C {lab_pin.sym} 1920 1590 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1920 1560 0 0 {name=l168 lab=VSS}
T {light tap load, same every tap} 1940 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1820 0 0 {name=Mt2pa W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1820 0 0 {name=l169 lab=ab2}
C {lab_pin.sym} 320 1790 0 0 {name=l170 lab=VDDQ}
C {lab_pin.sym} 320 1850 0 0 {name=l171 lab=tp2}
C {lab_pin.sym} 320 1820 0 0 {name=l172 lab=VDDQ}
T {stacked pull-up drives the output} 340 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1820 0 0 {name=Mt2pe W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1820 0 0 {name=l173 lab=enb2}
C {lab_pin.sym} 640 1790 0 0 {name=l174 lab=tp2}
C {lab_pin.sym} 640 1850 0 0 {name=l175 lab=y}
C {lab_pin.sym} 640 1820 0 0 {name=l176 lab=VDDQ}
T {stacked pull-up drives the output} 660 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1820 0 0 {name=Mt2ne W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1820 0 0 {name=l177 lab=en2}
C {lab_pin.sym} 960 1790 0 0 {name=l178 lab=y}
C {lab_pin.sym} 960 1850 0 0 {name=l179 lab=tn2}
C {lab_pin.sym} 960 1820 0 0 {name=l180 lab=VSS}
T {stacked pull-down drives the output} 980 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1820 0 0 {name=Mt2na W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 1820 0 0 {name=l181 lab=ab2}
C {lab_pin.sym} 1280 1790 0 0 {name=l182 lab=tn2}
C {lab_pin.sym} 1280 1850 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1280 1820 0 0 {name=l184 lab=VSS}
T {stacked pull-down drives the output} 1300 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1820 0 0 {name=Mb3p W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 1820 0 0 {name=l185 lab=a[3]}
C {lab_pin.sym} 1600 1790 0 0 {name=l186 lab=VDDQ}
C {lab_pin.sym} 1600 1850 0 0 {name=l187 lab=ab3}
C {lab_pin.sym} 1600 1820 0 0 {name=l188 lab=VDDQ}
T {light tap load, same every tap} 1620 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1820 0 0 {name=Mb3n W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1820 0 0 {name=l189 lab=a[3]}
C {lab_pin.sym} 1920 1790 0 0 {name=l190 lab=ab3}
C {lab_pin.sym} 1920 1850 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1920 1820 0 0 {name=l192 lab=VSS}
T {light tap load, same every tap} 1940 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2080 0 0 {name=Mt3pa W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 2080 0 0 {name=l193 lab=ab3}
C {lab_pin.sym} 320 2050 0 0 {name=l194 lab=VDDQ}
C {lab_pin.sym} 320 2110 0 0 {name=l195 lab=tp3}
C {lab_pin.sym} 320 2080 0 0 {name=l196 lab=VDDQ}
T {stacked pull-up drives the output} 340 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2080 0 0 {name=Mt3pe W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 2080 0 0 {name=l197 lab=enb3}
C {lab_pin.sym} 640 2050 0 0 {name=l198 lab=tp3}
C {lab_pin.sym} 640 2110 0 0 {name=l199 lab=y}
C {lab_pin.sym} 640 2080 0 0 {name=l200 lab=VDDQ}
T {stacked pull-up drives the output} 660 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2080 0 0 {name=Mt3ne W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2080 0 0 {name=l201 lab=en3}
C {lab_pin.sym} 960 2050 0 0 {name=l202 lab=y}
C {lab_pin.sym} 960 2110 0 0 {name=l203 lab=tn3}
C {lab_pin.sym} 960 2080 0 0 {name=l204 lab=VSS}
T {stacked pull-down drives the output} 980 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2080 0 0 {name=Mt3na W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 2080 0 0 {name=l205 lab=ab3}
C {lab_pin.sym} 1280 2050 0 0 {name=l206 lab=tn3}
C {lab_pin.sym} 1280 2110 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1280 2080 0 0 {name=l208 lab=VSS}
T {stacked pull-down drives the output} 1300 2120 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a[3:0]}
C {ipin.sym} -200 40 0 0 {name=p2 lab=s[1:0]}
C {opin.sym} -200 80 0 0 {name=p3 lab=y}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDDQ}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
