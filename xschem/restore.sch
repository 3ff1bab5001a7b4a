v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Rcp W=1 L=11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=VDDQ}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=cp}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=VSS}
T {about 0.35 v swing, keeps the shifters high} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 0 0 0 {name=Rcn W=1 L=11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 -30 0 0 {name=l4 lab=VDDQ}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=cn}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=VSS}
T {about 0.35 v swing, keeps the shifters high} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=Mcip W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 960 -30 0 0 {name=l8 lab=cn}
C {lab_pin.sym} 960 30 0 0 {name=l9 lab=ctail}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=VSS}
T {same load as a fine stage} 980 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=Mcin W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 1280 -30 0 0 {name=l12 lab=cp}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=ctail}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=VSS}
T {same load as a fine stage} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 0 0 0 {name=Mctail W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 0 0 0 {name=l15 lab=bias}
C {lab_pin.sym} 1600 -30 0 0 {name=l16 lab=ctail}
C {lab_pin.sym} 1600 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1600 0 0 0 {name=l18 lab=VSS}
T {100 ua, as a fine stage} 1620 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 0 0 0 {name=Mfp W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 0 0 0 {name=l19 lab=cp}
C {lab_pin.sym} 1920 -30 0 0 {name=l20 lab=VDDQ}
C {lab_pin.sym} 1920 30 0 0 {name=l21 lab=fp}
C {lab_pin.sym} 1920 0 0 0 {name=l22 lab=VSS}
T {wide follower, small shift} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 260 0 0 {name=Mfn W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 260 0 0 {name=l23 lab=cn}
C {lab_pin.sym} 320 230 0 0 {name=l24 lab=VDDQ}
C {lab_pin.sym} 320 290 0 0 {name=l25 lab=fn}
C {lab_pin.sym} 320 260 0 0 {name=l26 lab=VSS}
T {wide follower, small shift} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=Msp W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 260 0 0 {name=l27 lab=bias}
C {lab_pin.sym} 640 230 0 0 {name=l28 lab=fp}
C {lab_pin.sym} 640 290 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 640 260 0 0 {name=l30 lab=VSS}
T {100 ua, fast falling edge} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 260 0 0 {name=Msn W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 260 0 0 {name=l31 lab=bias}
C {lab_pin.sym} 960 230 0 0 {name=l32 lab=fn}
C {lab_pin.sym} 960 290 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 960 260 0 0 {name=l34 lab=VSS}
T {100 ua, fast falling edge} 980 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 260 0 0 {name=Map W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 260 0 0 {name=l35 lab=fp}
C {lab_pin.sym} 1280 230 0 0 {name=l36 lab=amir}
C {lab_pin.sym} 1280 290 0 0 {name=l37 lab=atail}
C {lab_pin.sym} 1280 260 0 0 {name=l38 lab=VSS}
T {low threshold, low common mode} 1300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 260 0 0 {name=Man W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 260 0 0 {name=l39 lab=fn}
C {lab_pin.sym} 1600 230 0 0 {name=l40 lab=ya}
C {lab_pin.sym} 1600 290 0 0 {name=l41 lab=atail}
C {lab_pin.sym} 1600 260 0 0 {name=l42 lab=VSS}
T {low threshold, low common mode} 1620 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 260 0 0 {name=Mamd W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 260 0 0 {name=l43 lab=amir}
C {lab_pin.sym} 1920 230 0 0 {name=l44 lab=VDDQ}
C {lab_pin.sym} 1920 290 0 0 {name=l45 lab=amir}
C {lab_pin.sym} 1920 260 0 0 {name=l46 lab=VDDQ}
T {mirror, fast enough for 1 ghz} 1940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=Mamo W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 520 0 0 {name=l47 lab=amir}
C {lab_pin.sym} 320 490 0 0 {name=l48 lab=VDDQ}
C {lab_pin.sym} 320 550 0 0 {name=l49 lab=ya}
C {lab_pin.sym} 320 520 0 0 {name=l50 lab=VDDQ}
T {mirror, fast enough for 1 ghz} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=Matail W=12 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 520 0 0 {name=l51 lab=bias}
C {lab_pin.sym} 640 490 0 0 {name=l52 lab=atail}
C {lab_pin.sym} 640 550 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 640 520 0 0 {name=l54 lab=VSS}
T {150 ua amplifier tail} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 520 0 0 {name=Mbp W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 520 0 0 {name=l55 lab=fn}
C {lab_pin.sym} 960 490 0 0 {name=l56 lab=bmir}
C {lab_pin.sym} 960 550 0 0 {name=l57 lab=btail}
C {lab_pin.sym} 960 520 0 0 {name=l58 lab=VSS}
T {twin of the other amplifier} 980 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 520 0 0 {name=Mbn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 520 0 0 {name=l59 lab=fp}
C {lab_pin.sym} 1280 490 0 0 {name=l60 lab=yb}
C {lab_pin.sym} 1280 550 0 0 {name=l61 lab=btail}
C {lab_pin.sym} 1280 520 0 0 {name=l62 lab=VSS}
T {twin of the other amplifier} 1300 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 520 0 0 {name=Mbmd W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 520 0 0 {name=l63 lab=bmir}
C {lab_pin.sym} 1600 490 0 0 {name=l64 lab=VDDQ}
C {lab_pin.sym} 1600 550 0 0 {name=l65 lab=bmir}
C {lab_pin.sym} 1600 520 0 0 {name=l66 lab=VDDQ}
T {twin of the other amplifier} 1620 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 520 0 0 {name=Mbmo W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 520 0 0 {name=l67 lab=bmir}
C {lab_pin.sym} 1920 490 0 0 {name=l68 lab=VDDQ}
C {lab_pin.sym} 1920 550 0 0 {name=l69 lab=yb}
C {lab_pin.sym} 1920 520 0 0 {name=l70 lab=VDDQ}
T {twin of the other amplifier} 1940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=Mbtail W=12 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 780 0 0 {name=l71 lab=bias}
C {lab_pin.sym} 320 750 0 0 {name=l72 lab=btail}
C {lab_pin.sym} 320 810 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 320 780 0 0 {name=l74 lab=VSS}
T {twin of the other amplifier} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 780 0 0 {name=Mzap W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 780 0 0 {name=l75 lab=ya}
C {lab_pin.sym} 640 750 0 0 {name=l76 lab=VDDQ}
C {lab_pin.sym} 640 810 0 0 {name=l77 lab=za}
C {lab_pin.sym} 640 780 0 0 {name=l78 lab=VDDQ}
T {balanced rise and fall} 660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 780 0 0 {name=Mzan W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 780 0 0 {name=l79 lab=ya}
C {lab_pin.sym} 960 750 0 0 {name=l80 lab=za}
C {lab_pin.sym} 960 810 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 960 780 0 0 {name=l82 lab=VSS}
T {balanced rise and fall} 980 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=Mzbp W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 780 0 0 {name=l83 lab=yb}
C {lab_pin.sym} 1280 750 0 0 {name=l84 lab=VDDQ}
C {lab_pin.sym} 1280 810 0 0 {name=l85 lab=zb}
C {lab_pin.sym} 1280 780 0 0 {name=l86 lab=VDDQ}
T {balanced rise and fall} 1300 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 780 0 0 {name=Mzbn W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 780 0 0 {name=l87 lab=yb}
C {lab_pin.sym} 1600 750 0 0 {name=l88 lab=zb}
C {lab_pin.sym} 1600 810 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1600 780 0 0 {name=l90 lab=VSS}
T {balanced rise and fall} 1620 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 780 0 0 {name=Mkap W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 780 0 0 {name=l91 lab=za}
C {lab_pin.sym} 1920 750 0 0 {name=l92 lab=VDDQ}
C {lab_pin.sym} 1920 810 0 0 {name=l93 lab=zb}
C {lab_pin.sym} 1920 780 0 0 {name=l94 lab=VDDQ}
T {weak cross coupling, aligns edges} 1940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=Mkan W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1040 0 0 {name=l95 lab=za}
C {lab_pin.sym} 320 1010 0 0 {name=l96 lab=zb}
C {lab_pin.sym} 320 1070 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 320 1040 0 0 {name=l98 lab=VSS}
T {weak cross coupling, aligns edges} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1040 0 0 {name=Mkbp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 1040 0 0 {name=l99 lab=zb}
C {lab_pin.sym} 640 1010 0 0 {name=l100 lab=VDDQ}
C {lab_pin.sym} 640 1070 0 0 {name=l101 lab=za}
C {lab_pin.sym} 640 1040 0 0 {name=l102 lab=VDDQ}
T {weak cross coupling, aligns edges} 660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1040 0 0 {name=Mkbn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1040 0 0 {name=l103 lab=zb}
C {lab_pin.sym} 960 1010 0 0 {name=l104 lab=za}
C {lab_pin.sym} 960 1070 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 960 1040 0 0 {name=l106 lab=VSS}
T {weak cross coupling, aligns edges} 980 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=Moutpp W=4.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 1040 0 0 {name=l107 lab=za}
C {lab_pin.sym} 1280 1010 0 0 {name=l108 lab=VDDQ}
C {lab_pin.sym} 1280 1070 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 1280 1040 0 0 {name=l110 lab=VDDQ}
T {drives a tap and a buffer} 1300 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1040 0 0 {name=Moutpn W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 1040 0 0 {name=l111 lab=za}
C {lab_pin.sym} 1600 1010 0 0 {name=l112 lab=outp}
C {lab_pin.sym} 1600 1070 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1600 1040 0 0 {name=l114 lab=VSS}
T {drives a tap and a buffer} 1620 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1040 0 0 {name=Moutnp W=4.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 1040 0 0 {name=l115 lab=zb}
C {lab_pin.sym} 1920 1010 0 0 {name=l116 lab=VDDQ}
C {lab_pin.sym} 1920 1070 0 0 {name=l117 lab=outn}
C {lab_pin.sym} 1920 1040 0 0 {name=l118 lab=VDDQ}
T {drives a tap and a buffer} 1940 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=Moutnn W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1300 0 0 {name=l119 lab=zb}
C {lab_pin.sym} 320 1270 0 0 {name=l120 lab=outn}
C {lab_pin.sym} 320 1330 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 320 1300 0 0 {name=l122 lab=VSS}
T {drives a tap and a buffer} 340 1340 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=bias}
C {opin.sym} -200 120 0 0 {name=p4 lab=outp}
C {opin.sym} -200 160 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
