v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {short load, fast first stage} 120 -330 0 0 0.2 0.2 {}
T {short load, fast first stage} 320 -280 0 0 0.2 0.2 {}
T {matched input pair} 130 -170 0 0 0.2 0.2 {}
T {matched input pair} 340 -190 0 0 0.2 0.2 {}
T {input tail from the line bias} 220 -50 0 0 0.2 0.2 {}
T {wide followers, small shift} 580 -320 0 0 0.2 0.2 {}
T {follower sinks, fast falling edge} 580 -160 0 0 0.2 0.2 {}
T {wide followers, small shift} 780 -320 0 0 0.2 0.2 {}
T {follower sinks, fast falling edge} 780 -160 0 0 0.2 0.2 {}
T {lvt mirror, small diode swing} 1160 -460 0 0 0.2 0.2 {}
T {lvt pair, low common mode} 1160 -270 0 0 0.2 0.2 {}
T {0.9 mA amplifier tail, short channel for a small drawing} 1070 -120 0 0 0.2 0.2 {}
T {bleed that keeps each mirror diode on when its pair steers fully} 760 -400 0 0 0.2 0.2 {}
T {with its twin at the output} 1260 -320 0 0 0.2 0.2 {}
T {twin of the other amplifier} 1160 0 0 0 0.2 0.2 {}
T {twin of the other amplifier} 1160 190 0 0 0.2 0.2 {}
T {0.9 mA amplifier tail, short channel for a small drawing} 1070 340 0 0 0.2 0.2 {}
T {bleed, twin of the other amplifier} 760 70 0 0 0.2 0.2 {}
T {bleed, twin of the other amplifier} 1260 140 0 0 0.2 0.2 {}
T {drives the cross coupling} 1380 -400 0 0 0.2 0.2 {}
T {drives the cross coupling} 1380 280 0 0 0.2 0.2 {}
T {cross coupling as strong as the inverter, aligns edges over corners} 1500 -400 0 0 0.2 0.2 {}
T {cross coupling as strong as the inverter, aligns edges over corners} 1500 280 0 0 0.2 0.2 {}
T {drives a tap and a buffer, NMOS sets the duty} 1660 -400 0 0 0.2 0.2 {}
T {drives a tap and a buffer, NMOS sets the duty} 1660 280 0 0 0.2 0.2 {}
N 100 -270 100 -230 {lab=cp}
N 100 -230 100 -180 {lab=cp}
N 300 -270 300 -210 {lab=cn}
N 300 -210 300 -180 {lab=cn}
N 100 -120 100 -100 {lab=ctail}
N 300 -120 300 -100 {lab=ctail}
N 100 -100 200 -100 {lab=ctail}
N 200 -100 300 -100 {lab=ctail}
N 200 -100 200 -70 {lab=ctail}
N 20 -150 60 -150 {lab=inn}
N 340 -150 380 -150 {lab=inp}
N 120 -40 160 -40 {lab=bias}
N 100 -230 500 -230 {lab=cp}
N 500 -230 500 -300 {lab=cp}
N 500 -300 520 -300 {lab=cp}
N 300 -210 700 -210 {lab=cn}
N 700 -210 700 -300 {lab=cn}
N 700 -300 720 -300 {lab=cn}
N 560 -270 560 -240 {lab=fp}
N 560 -240 560 -180 {lab=fp}
N 760 -270 760 -200 {lab=fn}
N 760 -200 760 -180 {lab=fn}
N 560 -240 920 -240 {lab=fp}
N 920 -240 920 -260 {lab=fp}
N 920 -260 960 -260 {lab=fp}
N 920 -240 920 260 {lab=fp}
N 920 260 1180 260 {lab=fp}
N 1180 260 1180 200 {lab=fp}
N 1180 200 1140 200 {lab=fp}
N 760 -200 820 -200 {lab=fn}
N 820 -200 1180 -200 {lab=fn}
N 1180 -200 1180 -260 {lab=fn}
N 1180 -260 1140 -260 {lab=fn}
N 820 -200 820 200 {lab=fn}
N 820 200 960 200 {lab=fn}
N 960 -390 960 -340 {lab=amir}
N 960 -340 1000 -340 {lab=amir}
N 1000 -340 1000 -290 {lab=amir}
N 1000 -340 1050 -340 {lab=amir}
N 1050 -340 1050 -420 {lab=amir}
N 1000 -420 1050 -420 {lab=amir}
N 1050 -420 1100 -420 {lab=amir}
N 860 -340 960 -340 {lab=amir}
N 1140 -390 1140 -340 {lab=ya}
N 1140 -340 1100 -340 {lab=ya}
N 1100 -340 1100 -290 {lab=ya}
N 1140 -340 1240 -340 {lab=ya}
N 1000 -230 1000 -170 {lab=atail}
N 1100 -230 1100 -170 {lab=atail}
N 1000 -170 1050 -170 {lab=atail}
N 1050 -170 1100 -170 {lab=atail}
N 1050 -170 1050 -140 {lab=atail}
N 960 70 960 120 {lab=bmir}
N 960 120 1000 120 {lab=bmir}
N 1000 120 1000 170 {lab=bmir}
N 1000 120 1050 120 {lab=bmir}
N 1050 120 1050 40 {lab=bmir}
N 1000 40 1050 40 {lab=bmir}
N 1050 40 1100 40 {lab=bmir}
N 860 120 960 120 {lab=bmir}
N 1140 70 1140 120 {lab=yb}
N 1140 120 1100 120 {lab=yb}
N 1100 120 1100 170 {lab=yb}
N 1140 120 1240 120 {lab=yb}
N 1000 230 1000 290 {lab=btail}
N 1100 230 1100 290 {lab=btail}
N 1000 290 1050 290 {lab=btail}
N 1050 290 1100 290 {lab=btail}
N 1050 290 1050 320 {lab=btail}
N 1420 -300 1420 -280 {lab=za}
N 1420 -280 1420 -260 {lab=za}
N 1380 -330 1380 -280 {lab=ya}
N 1380 -280 1380 -230 {lab=ya}
N 1240 -340 1320 -340 {lab=ya}
N 1320 -340 1320 -280 {lab=ya}
N 1320 -280 1380 -280 {lab=ya}
N 1420 160 1420 180 {lab=zb}
N 1420 180 1420 200 {lab=zb}
N 1380 130 1380 180 {lab=yb}
N 1380 180 1380 230 {lab=yb}
N 1240 120 1320 120 {lab=yb}
N 1320 120 1320 180 {lab=yb}
N 1320 180 1380 180 {lab=yb}
N 1420 -280 1500 -280 {lab=za}
N 1500 -280 1560 -280 {lab=za}
N 1560 -300 1560 -280 {lab=za}
N 1560 -280 1560 -260 {lab=za}
N 1560 -280 1680 -280 {lab=za}
N 1500 -280 1500 60 {lab=za}
N 1500 60 1520 60 {lab=za}
N 1520 60 1520 130 {lab=za}
N 1520 130 1520 230 {lab=za}
N 1420 180 1480 180 {lab=zb}
N 1480 180 1560 180 {lab=zb}
N 1560 160 1560 180 {lab=zb}
N 1560 180 1560 200 {lab=zb}
N 1560 180 1680 180 {lab=zb}
N 1480 180 1480 -100 {lab=zb}
N 1480 -100 1520 -100 {lab=zb}
N 1520 -100 1520 -230 {lab=zb}
N 1520 -230 1520 -330 {lab=zb}
N 1680 -330 1680 -280 {lab=za}
N 1680 -280 1680 -230 {lab=za}
N 1720 -300 1720 -280 {lab=outp}
N 1720 -280 1720 -260 {lab=outp}
N 1720 -280 1800 -280 {lab=outp}
N 1680 130 1680 180 {lab=zb}
N 1680 180 1680 230 {lab=zb}
N 1720 160 1720 180 {lab=outn}
N 1720 180 1720 200 {lab=outn}
N 1720 180 1800 180 {lab=outn}
C {ipin.sym} 20 -150 0 0 {name=p1 lab=inn}
C {ipin.sym} 380 -150 0 1 {name=p2 lab=inp}
C {ipin.sym} 120 -40 0 0 {name=p3 lab=bias}
C {opin.sym} 1800 -280 0 0 {name=p4 lab=outp}
C {opin.sym} 1800 180 0 0 {name=p5 lab=outn}
C {iopin.sym} 20 -460 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} 20 -420 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -300 0 0 {name=Rcp W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -330 0 0 {name=l1 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 80 -300 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=Rcn W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -330 0 0 {name=l3 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 280 -300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 -150 0 0 {name=Mcin W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 100 -150 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -150 0 1 {name=Mcip W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -150 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 180 -40 0 0 {name=Mctail W=12 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 -10 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -40 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -300 0 0 {name=Mfp W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 560 -330 0 1 {name=l9 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 560 -300 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 -150 0 0 {name=Msp W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -150 0 0 {name=l11 sig_type=std_logic lab=bias}
C {lab_pin.sym} 560 -120 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -150 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -300 0 0 {name=Mfn W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 -330 0 1 {name=l14 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 760 -300 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 -150 0 0 {name=Msn W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -150 0 0 {name=l16 sig_type=std_logic lab=bias}
C {lab_pin.sym} 760 -120 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -150 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -420 0 1 {name=Mamd W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 -450 0 0 {name=l19 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 960 -420 0 0 {name=l20 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -420 0 0 {name=Mamo W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 -450 0 1 {name=l21 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1140 -420 0 1 {name=l22 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -260 0 0 {name=Map W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -260 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -260 0 1 {name=Man W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -260 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1030 -110 0 0 {name=Matail W=32 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1010 -110 0 0 {name=l25 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1050 -80 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1050 -110 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 -310 0 1 {name=Mabd W=3.2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -310 0 1 {name=l28 sig_type=std_logic lab=bias}
C {lab_pin.sym} 860 -280 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -310 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -310 0 0 {name=Mabo W=3.2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 -310 0 0 {name=l31 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1240 -280 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 -310 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 40 0 1 {name=Mbmd W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 10 0 0 {name=l34 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 960 40 0 0 {name=l35 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 40 0 0 {name=Mbmo W=10 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 10 0 1 {name=l36 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1140 40 0 1 {name=l37 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 200 0 0 {name=Mbp W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 200 0 1 {name=Mbn W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1030 350 0 0 {name=Mbtail W=32 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1010 350 0 0 {name=l40 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1050 380 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1050 350 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 150 0 1 {name=Mbbd W=3.2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 150 0 1 {name=l43 sig_type=std_logic lab=bias}
C {lab_pin.sym} 860 180 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 150 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 150 0 0 {name=Mbbo W=3.2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 150 0 0 {name=l46 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1240 180 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -330 0 0 {name=Mzap W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -360 0 1 {name=l49 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1420 -330 0 1 {name=l50 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -230 0 0 {name=Mzan W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -200 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -230 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 130 0 0 {name=Mzbp W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 100 0 1 {name=l53 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1420 130 0 1 {name=l54 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1400 230 0 0 {name=Mzbn W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 260 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 230 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -330 0 0 {name=Mkbp W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 -360 0 1 {name=l57 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1560 -330 0 1 {name=l58 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -230 0 0 {name=Mkbn W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 -200 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 -230 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1540 130 0 0 {name=Mkap W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 100 0 1 {name=l61 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1560 130 0 1 {name=l62 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1540 230 0 0 {name=Mkan W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1560 260 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 230 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -330 0 0 {name=Moutpp W=4.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -360 0 1 {name=l65 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1720 -330 0 1 {name=l66 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -230 0 0 {name=Moutpn W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -200 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -230 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 130 0 0 {name=Moutnp W=4.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 100 0 1 {name=l69 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1720 130 0 1 {name=l70 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1700 230 0 0 {name=Moutnn W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 260 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 230 0 1 {name=l72 sig_type=std_logic lab=VSS}
