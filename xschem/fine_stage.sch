v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rln, Rlp: W 1 L 13, the poly sets the top-code load,
so the slowest edge settles on an RC} 40 -520 0 0 0.25 0.25 {}
T {Mln, Mlp: W 12 L 0.35 LVT, triode trim of the load set by
the replica, nearly off at the top code} 440 -520 0 0 0.25 0.25 {}
T {Mip, Min: W 10 L 0.15, switches the tail fully on the
code-0 swing at ff and keeps the output node light at ss} 600 -220 0 0 0.25 0.25 {}
T {Mtail: W 4.8 L 1, mult 2, fixed slew current, six times
the bias diode; two units as the replica tail in the DAC} 480 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 160 -340 0 0 {name=Rln W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -370 0 0 {name=l1 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 140 -340 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -340 0 0 {name=Mln W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -370 0 0 {name=l3 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 340 -340 0 1 {name=l4 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -340 0 1 {name=Mlp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -370 0 1 {name=l5 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 500 -340 0 0 {name=l6 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/res_high_po.sym} 680 -340 0 0 {name=Rlp W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 -370 0 1 {name=l7 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 660 -340 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -200 0 0 {name=Mip W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -200 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -200 0 1 {name=Min W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -200 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -110 0 0 {name=Mtail W=4.8 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -110 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {ipin.sym} 120 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} 720 -200 0 1 {name=p2 lab=inn}
C {ipin.sym} 240 -110 0 0 {name=p3 lab=bias}
C {ipin.sym} 120 -420 0 0 {name=p4 lab=vswing}
C {opin.sym} 800 -270 0 0 {name=p5 lab=outp}
C {opin.sym} 40 -270 0 1 {name=p6 lab=outn}
C {iopin.sym} 40 -60 0 1 {name=p7 lab=VDDQ}
C {iopin.sym} 40 -30 0 1 {name=p8 lab=VSS}
N 40 -270 160 -270 {}
N 160 -310 160 -270 {}
N 160 -270 340 -270 {}
N 340 -310 340 -270 {}
N 340 -270 340 -230 {}
N 500 -310 500 -270 {}
N 500 -270 680 -270 {}
N 680 -310 680 -270 {}
N 680 -270 800 -270 {}
N 500 -270 500 -230 {}
N 340 -170 340 -140 {}
N 500 -170 500 -140 {}
N 340 -140 420 -140 {}
N 420 -140 500 -140 {}
N 420 -80 420 -60 {}
N 240 -110 380 -110 {}
N 120 -200 300 -200 {}
N 540 -200 720 -200 {}
N 120 -420 280 -420 {}
N 280 -420 280 -340 {}
N 280 -340 300 -340 {}
N 280 -420 560 -420 {}
N 560 -420 560 -340 {}
N 540 -340 560 -340 {}
