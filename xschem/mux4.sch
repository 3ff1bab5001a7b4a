v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -320 0 0 {name=p1 lab=s[1:0]}
C {ipin.sym} 1100 300 0 0 {name=p2 lab=a[3:0]}
C {opin.sym} 1940 0 0 0 {name=p3 lab=y}
C {iopin.sym} 100 -200 0 1 {name=p4 lab=VDDQ}
C {iopin.sym} 100 200 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=Ms1bp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Ms1bn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=Ms0bp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Ms0bn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Mdpa[3:0] W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mdna[3:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=Mdpb[3:0] W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=Mdnb[3:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=Mep[3:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=Men[3:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=Mbp[3:0] W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mbn[3:0] W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=Mtpa[3:0] W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=Mtna[3:0] W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -100 0 0 {name=Mtpb[3:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=Mtnb[3:0] W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=Mtpe[3:0] W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W * 0.33 / 2'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'W + 0.33'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=Mtne[3:0] W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W * 0.33 / 2'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'W + 0.33'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -100 0 1 {name=l1 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 420 -100 0 1 {name=l2 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 620 -100 0 1 {name=l3 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 820 -100 0 1 {name=l4 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1020 -100 0 1 {name=l5 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1220 -100 0 1 {name=l6 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1420 -100 0 1 {name=l7 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1580 -100 0 1 {name=l8 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1820 -100 0 1 {name=l23 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 220 100 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l17 sig_type=std_logic lab=s[1]}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=s[0]}
C {lab_pin.sym} 220 0 0 1 {name=l19 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=s1b,s1b,s[1],s[1]}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=s0b,s[0],s0b,s[0]}
N 100 -200 1580 -200 {}
N 1580 -200 1580 -130 {}
N 100 200 1580 200 {}
N 220 -200 220 -130 {}
N 420 -200 420 -130 {}
N 620 -200 620 -130 {}
N 1020 -200 1020 -130 {}
N 1220 -200 1220 -130 {}
N 1420 -200 1420 -130 {}
N 220 130 220 200 {}
N 420 130 420 200 {}
N 620 130 620 200 {}
N 820 130 820 200 {}
N 1020 130 1020 200 {}
N 1220 130 1220 200 {}
N 1580 190 1580 200 {}
N 180 -100 180 0 {}
N 180 0 180 100 {}
N 220 -70 220 0 {}
N 220 0 220 70 {}
N 380 -100 380 0 {}
N 380 0 380 100 {}
N 420 -70 420 0 {}
N 420 0 420 70 {}
N 580 -100 580 0 {}
N 580 0 580 100 {}
N 780 -100 780 0 {}
N 780 0 780 100 {}
N 620 -70 700 -70 {}
N 700 -70 700 -150 {}
N 700 -150 820 -150 {}
N 820 -150 820 -130 {}
N 820 -70 820 0 {}
N 820 0 820 40 {}
N 820 40 820 70 {}
N 620 70 620 40 {}
N 620 40 820 40 {}
N 820 0 980 0 {}
N 980 -100 980 0 {}
N 980 0 980 100 {}
N 980 100 980 340 {}
N 980 340 1520 340 {}
N 1520 340 1780 340 {}
N 1780 340 1780 100 {}
N 1520 340 1520 160 {}
N 1520 160 1540 160 {}
N 1520 160 1520 -100 {}
N 1520 -100 1540 -100 {}
N 1020 -70 1020 0 {}
N 1020 0 1020 70 {}
N 1020 0 1060 0 {}
N 1060 0 1060 -160 {}
N 1060 -160 1780 -160 {}
N 1780 -160 1780 -100 {}
N 1100 300 1180 300 {}
N 1180 300 1180 100 {}
N 1180 100 1180 -100 {}
N 1220 -70 1220 0 {}
N 1220 0 1220 70 {}
N 1220 0 1380 0 {}
N 1380 -100 1380 0 {}
N 1380 0 1380 60 {}
N 1420 -70 1420 -40 {}
N 1420 -40 1580 -40 {}
N 1580 -70 1580 -40 {}
N 1580 -40 1580 0 {}
N 1420 -40 1420 30 {}
N 1420 90 1420 110 {}
N 1420 110 1580 110 {}
N 1580 110 1580 130 {}
N 1580 0 1700 0 {}
N 1700 0 1700 -140 {}
N 1700 -140 1820 -140 {}
N 1820 -140 1820 -130 {}
N 1700 0 1700 140 {}
N 1700 140 1820 140 {}
N 1820 140 1820 130 {}
N 1820 -70 1820 0 {}
N 1820 0 1820 70 {}
N 1820 0 1940 0 {}
T {Ms1bp, Ms1bn, Ms0bp, Ms0bn: select
inverters, static, so minimum} 120 -440 0 0 0.25 0.25 {}
T {Mdpa, Mdpb, Mdna, Mdnb: one NOR a tap,
static, so minimum; the p pair in series
is widened to 1.68 um} 540 -440 0 0 0.25 0.25 {}
T {Mep, Men: enable inverter, static,
so minimum} 960 -440 0 0 0.25 0.25 {}
T {Mbp, Mbn: tap inverter, a light
load on the tap, the same every tap} 1160 -400 0 0 0.25 0.25 {}
T {Mtpa, Mtna: NAND of the tap with en,
drives the gate to the output and holds
td high in an unselected slice; Mtna is
2 um, since two nmos in series need more
than an inverter's 1.3 um, and 2.6 um
loads the tap inverter enough to slow
the rising edge} 1320 -600 0 0 0.25 0.25 {}
T {Mtpb, Mtnb: en half of the NAND;
Mtnb 2 um as Mtna, at the VSS end so
that the series node stays discharged
in the selected slice; Mtpb only holds
td high, so 1 um} 1600 -460 0 0 0.25 0.25 {}
T {Mtpe, Mtne: transmission gate to y,
so no node between the devices floats;
the gates of slices 0 and 1, and of 2
and 3, share one 0.33 um drain strip on
y, so ad and pd are half that strip} 1840 -330 0 0 0.25 0.25 {}
T {each array is one device for each of
the four taps, index i for a[i]} 1160 400 0 0 0.25 0.25 {}
