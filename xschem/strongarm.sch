v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p_inp lab=inp}
C {ipin.sym} -600 -260 0 0 {name=p_inn lab=inn}
C {ipin.sym} -600 -220 0 0 {name=p_ck lab=ck}
C {opin.sym} -600 -180 0 0 {name=p_outp lab=outp}
C {opin.sym} -600 -140 0 0 {name=p_outn lab=outn}
C {iopin.sym} -600 -100 0 0 {name=p_VDDQ lab=VDDQ}
C {iopin.sym} -600 -60 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail W=4 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {tail, sets decision time} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Minp W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=xp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {input pair, short integration} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Minn W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=xn}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {input pair, short integration} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mlnp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=fp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=fn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=xp}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {regeneration nmos} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mlnn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=fn}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=fp}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=xn}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {regeneration nmos} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mlpp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=fp}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=fn}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=VDDQ}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDDQ}
T {regeneration pmos, holds winner} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=Mlpn W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 280 0 0 {name=l25 lab=fn}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=fp}
C {lab_pin.sym} 20 220 0 0 {name=l27 lab=VDDQ}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=VDDQ}
T {regeneration pmos, holds winner} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=Mrfp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 280 0 0 {name=l29 lab=fp}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 420 220 0 0 {name=l31 lab=VDDQ}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=VDDQ}
T {precharge, minimum for less contention} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=Mrfn W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 280 0 0 {name=l33 lab=fn}
C {lab_pin.sym} 780 250 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 820 220 0 0 {name=l35 lab=VDDQ}
C {lab_pin.sym} 820 250 0 0 {name=l36 lab=VDDQ}
T {precharge, minimum for less contention} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=Mrxp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 280 0 0 {name=l37 lab=xp}
C {lab_pin.sym} 1180 250 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1220 220 0 0 {name=l39 lab=VDDQ}
C {lab_pin.sym} 1220 250 0 0 {name=l40 lab=VDDQ}
T {internal reset, minimum} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=Mrxn W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 280 0 0 {name=l41 lab=xn}
C {lab_pin.sym} 1580 250 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1620 220 0 0 {name=l43 lab=VDDQ}
C {lab_pin.sym} 1620 250 0 0 {name=l44 lab=VDDQ}
T {internal reset, minimum} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=Mspna W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 220 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1980 250 0 0 {name=l46 lab=fp}
C {lab_pin.sym} 2020 280 0 0 {name=l47 lab=Msp_x}
C {lab_pin.sym} 2020 250 0 0 {name=l48 lab=VSS}
T {sr latch, drives deserialiser} 2040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mspnb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=Msp_x}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=VSS}
T {sr latch, drives deserialiser} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=Msppa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 530 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=fp}
C {lab_pin.sym} 420 470 0 0 {name=l55 lab=VDDQ}
C {lab_pin.sym} 420 500 0 0 {name=l56 lab=VDDQ}
T {sr latch, drives deserialiser} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=Msppb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 530 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 820 470 0 0 {name=l59 lab=VDDQ}
C {lab_pin.sym} 820 500 0 0 {name=l60 lab=VDDQ}
T {sr latch, drives deserialiser} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=Msnna W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 470 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=fn}
C {lab_pin.sym} 1220 530 0 0 {name=l63 lab=Msn_x}
C {lab_pin.sym} 1220 500 0 0 {name=l64 lab=VSS}
T {sr latch, drives deserialiser} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=Msnnb W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 470 0 0 {name=l65 lab=Msn_x}
C {lab_pin.sym} 1580 500 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 1620 530 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 500 0 0 {name=l68 lab=VSS}
T {sr latch, drives deserialiser} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=Msnpa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 530 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 1980 500 0 0 {name=l70 lab=fn}
C {lab_pin.sym} 2020 470 0 0 {name=l71 lab=VDDQ}
C {lab_pin.sym} 2020 500 0 0 {name=l72 lab=VDDQ}
T {sr latch, drives deserialiser} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=Msnpb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 780 0 0 {name=l73 lab=outn}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 20 720 0 0 {name=l75 lab=VDDQ}
C {lab_pin.sym} 20 750 0 0 {name=l76 lab=VDDQ}
T {sr latch, drives deserialiser} 40 790 0 0 0.2 0.2 {}
C {capa.sym} 400 750 0 0 {name=cw_fp value=1f}
C {lab_pin.sym} 400 720 0 0 {name=l77 lab=fp}
C {lab_pin.sym} 400 780 0 0 {name=l78 lab=VSS}
T {short local wire} 440 790 0 0 0.2 0.2 {}
C {capa.sym} 800 750 0 0 {name=cw_fn value=1f}
C {lab_pin.sym} 800 720 0 0 {name=l79 lab=fn}
C {lab_pin.sym} 800 780 0 0 {name=l80 lab=VSS}
T {short local wire} 840 790 0 0 0.2 0.2 {}
C {capa.sym} 1200 750 0 0 {name=cw_outp value=2f}
C {lab_pin.sym} 1200 720 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1200 780 0 0 {name=l82 lab=VSS}
T {route to deser8} 1240 790 0 0 0.2 0.2 {}
C {capa.sym} 1600 750 0 0 {name=cw_outn value=2f}
C {lab_pin.sym} 1600 720 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 1600 780 0 0 {name=l84 lab=VSS}
T {route to deser8} 1640 790 0 0 0.2 0.2 {}
