v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each latch takes both its clocks from one rail, so while the buffered pair
is high together at a crossing both latches are shut instead of both open} 0 -440 0 0 0.3 0.3 {}
T {the only load on each 2 ghz rail, 6 um of gate} 20 -170 0 0 0.25 0.25 {}
T {nand that holds the master shut
in reset, so no device fights it} 220 -240 0 0 0.25 0.25 {}
T {pass gate about as slow as the nand, so pull-ups
and pull-downs open together and i keeps 50 % duty} 240 280 0 0 0.25 0.25 {}
T {static reset, drives 7 um} 160 580 0 0 0.25 0.25 {}
T {master, open while ck2g_n is low} 700 -320 0 0 0.3 0.3 {}
T {stacked pmos 2.7x the nmos for even edges
stacked nmos settle within the 250 ps window at ss} 680 -280 0 0 0.25 0.25 {}
T {keepers, clocked opposite their latch
so they never fight it} 1020 -240 0 0 0.25 0.25 {}
T {the master's keeper and the slave then settle
the rest, so reset needs no pull-up} 1200 640 0 0 0.25 0.25 {}
T {estimated wire on each internal net} 1380 680 0 0 0.25 0.25 {}
T {twin of the master's chain with its reset input off, for even i and q
the only load on each 2 ghz rail, 6 um of gate} 1380 -240 0 0 0.25 0.25 {}
T {slave, open while ck2g_p is low} 2040 -320 0 0 0.3 0.3 {}
T {stacked pmos 2.7x the nmos for even edges
stacked nmos settle within the 250 ps window at ss} 2020 -280 0 0 0.25 0.25 {}
T {keepers, clocked opposite their latch
so they never fight it} 2360 -240 0 0 0.25 0.25 {}
T {small first stages keep the latch nodes light
second stages 3.25x nmos, drive about 35 ff of ser8 and strobe_ser
cw_i to cw_qb are estimated wire to ser8 and strobe_ser} 2780 -200 0 0 0.25 0.25 {}
N 20 0 80 0 {}
N 80 -60 80 60 {}
N 120 -30 120 0 {}
N 120 0 120 30 {}
N 120 0 240 0 {}
N 160 0 160 50 {}
N 240 -100 240 0 {}
N 240 0 240 20 {}
N 280 -70 280 -40 {}
N 380 -70 380 -40 {}
N 280 -40 380 -40 {}
N 280 -40 280 -10 {}
N 280 50 280 80 {}
N 380 -40 1190 -40 {}
N 200 0 200 240 {}
N 200 240 450 240 {}
N 450 240 450 160 {}
N 450 160 450 120 {}
N 480 80 480 60 {}
N 480 60 420 60 {}
N 420 60 420 500 {}
N 510 120 510 160 {}
N 510 40 510 120 {}
N 510 160 510 190 {}
N 510 190 580 190 {}
N 580 190 580 210 {}
N 540 240 540 500 {}
N 510 40 1200 40 {}
N 620 70 620 40 {}
N 620 -80 620 -40 {}
N 20 500 80 500 {}
N 80 440 80 560 {}
N 120 470 120 500 {}
N 120 500 120 530 {}
N 120 500 2640 500 {}
N 960 320 2780 320 {}
N 800 360 3080 360 {}
N 860 400 3380 400 {}
N 700 440 3680 440 {}
N 760 -130 760 -110 {}
N 760 -50 760 0 {}
N 760 0 760 50 {}
N 760 110 760 130 {}
N 720 -160 700 -160 {}
N 700 -160 700 160 {}
N 720 160 700 160 {}
N 700 160 700 440 {}
N 760 0 800 0 {}
N 800 0 800 360 {}
N 720 -80 720 -40 {}
N 720 80 720 40 {}
N 920 -130 920 -110 {}
N 920 -50 920 0 {}
N 920 0 920 50 {}
N 920 110 920 130 {}
N 880 -160 860 -160 {}
N 860 -160 860 160 {}
N 880 160 860 160 {}
N 860 160 860 400 {}
N 920 0 960 0 {}
N 960 0 960 320 {}
N 880 -80 880 -40 {}
N 880 80 880 40 {}
N 1080 -130 1080 -110 {}
N 1080 -50 1080 0 {}
N 1080 0 1080 50 {}
N 1080 110 1080 130 {}
N 1040 -160 1020 -160 {}
N 1020 -160 1020 160 {}
N 1040 160 1020 160 {}
N 1020 160 1020 320 {}
N 1080 0 1120 0 {}
N 1120 0 1120 360 {}
N 1040 -80 1040 40 {}
N 1040 80 1030 80 {}
N 1030 80 1030 -40 {}
N 1240 -130 1240 -110 {}
N 1240 -50 1240 0 {}
N 1240 0 1240 50 {}
N 1240 110 1240 130 {}
N 1200 -160 1180 -160 {}
N 1180 -160 1180 160 {}
N 1200 160 1180 160 {}
N 1180 160 1180 360 {}
N 1240 0 1280 0 {}
N 1280 0 1280 320 {}
N 1200 -80 1200 40 {}
N 1200 80 1190 80 {}
N 1190 80 1190 -40 {}
N 1340 530 1340 320 {}
N 1300 560 1300 500 {}
N 1400 550 1400 320 {}
N 1460 550 1460 360 {}
N 1380 0 1420 0 {}
N 1420 -60 1420 60 {}
N 1460 -30 1460 0 {}
N 1460 0 1460 30 {}
N 1460 0 1580 0 {}
N 1500 50 1500 0 {}
N 1580 -100 1580 0 {}
N 1580 0 1580 20 {}
N 1620 -70 1620 -40 {}
N 1720 -70 1720 -40 {}
N 1620 -40 1720 -40 {}
N 1620 -40 1620 -10 {}
N 1620 50 1620 80 {}
N 1720 -40 2530 -40 {}
N 1540 0 1540 240 {}
N 1540 240 1790 240 {}
N 1790 240 1790 160 {}
N 1790 160 1790 120 {}
N 1850 120 1850 160 {}
N 1850 40 1850 120 {}
N 1850 160 1850 190 {}
N 1850 190 1920 190 {}
N 1920 190 1920 210 {}
N 1850 40 2540 40 {}
N 1960 70 1960 40 {}
N 1960 -80 1960 -40 {}
N 2100 -130 2100 -110 {}
N 2100 -50 2100 0 {}
N 2100 0 2100 50 {}
N 2100 110 2100 130 {}
N 2060 -160 2040 -160 {}
N 2040 -160 2040 160 {}
N 2060 160 2040 160 {}
N 2040 160 2040 320 {}
N 2100 0 2140 0 {}
N 2140 0 2140 440 {}
N 2060 -80 2060 -40 {}
N 2060 80 2060 40 {}
N 2260 -130 2260 -110 {}
N 2260 -50 2260 0 {}
N 2260 0 2260 50 {}
N 2260 110 2260 130 {}
N 2220 -160 2200 -160 {}
N 2200 -160 2200 160 {}
N 2220 160 2200 160 {}
N 2200 160 2200 360 {}
N 2260 0 2300 0 {}
N 2300 0 2300 400 {}
N 2220 -80 2220 -40 {}
N 2220 80 2220 40 {}
N 2420 -130 2420 -110 {}
N 2420 -50 2420 0 {}
N 2420 0 2420 50 {}
N 2420 110 2420 130 {}
N 2380 -160 2360 -160 {}
N 2360 -160 2360 160 {}
N 2380 160 2360 160 {}
N 2360 160 2360 400 {}
N 2420 0 2460 0 {}
N 2460 0 2460 440 {}
N 2380 -80 2380 40 {}
N 2380 80 2370 80 {}
N 2370 80 2370 -40 {}
N 2580 -130 2580 -110 {}
N 2580 -50 2580 0 {}
N 2580 0 2580 50 {}
N 2580 110 2580 130 {}
N 2540 -160 2520 -160 {}
N 2520 -160 2520 160 {}
N 2540 160 2520 160 {}
N 2520 160 2520 440 {}
N 2580 0 2620 0 {}
N 2620 0 2620 400 {}
N 2540 -80 2540 40 {}
N 2540 80 2530 80 {}
N 2530 80 2530 -40 {}
N 2680 530 2680 400 {}
N 2640 560 2640 500 {}
N 2720 550 2720 400 {}
N 2760 550 2760 440 {}
N 2780 -60 2780 60 {}
N 2780 60 2780 320 {}
N 2820 -30 2820 0 {}
N 2820 0 2820 30 {}
N 2820 0 2900 0 {}
N 2860 50 2860 0 {}
N 2900 -60 2900 60 {}
N 2940 -30 2940 0 {}
N 2940 0 2940 30 {}
N 2940 0 3020 0 {}
N 2980 30 2980 0 {}
N 3080 -60 3080 60 {}
N 3080 60 3080 360 {}
N 3120 -30 3120 0 {}
N 3120 0 3120 30 {}
N 3120 0 3200 0 {}
N 3160 50 3160 0 {}
N 3200 -60 3200 60 {}
N 3240 -30 3240 0 {}
N 3240 0 3240 30 {}
N 3240 0 3320 0 {}
N 3280 30 3280 0 {}
N 3380 -60 3380 60 {}
N 3380 60 3380 400 {}
N 3420 -30 3420 0 {}
N 3420 0 3420 30 {}
N 3420 0 3500 0 {}
N 3460 50 3460 0 {}
N 3500 -60 3500 60 {}
N 3540 -30 3540 0 {}
N 3540 0 3540 30 {}
N 3540 0 3620 0 {}
N 3580 30 3580 0 {}
N 3680 -60 3680 60 {}
N 3680 60 3680 440 {}
N 3720 -30 3720 0 {}
N 3720 0 3720 30 {}
N 3720 0 3800 0 {}
N 3760 50 3760 0 {}
N 3800 -60 3800 60 {}
N 3840 -30 3840 0 {}
N 3840 0 3840 30 {}
N 3840 0 3920 0 {}
N 3880 30 3880 0 {}
C {ipin.sym} 1380 0 0 0 {name=p1 lab=ck2g_p}
C {ipin.sym} 20 0 0 0 {name=p2 lab=ck2g_n}
C {ipin.sym} 20 500 0 0 {name=p3 lab=rst_n}
C {opin.sym} 3020 0 0 0 {name=p4 lab=i}
C {opin.sym} 3320 0 0 0 {name=p5 lab=ib}
C {opin.sym} 3620 0 0 0 {name=p6 lab=q}
C {opin.sym} 3920 0 0 0 {name=p7 lab=qb}
C {iopin.sym} 20 -340 0 1 {name=p8 lab=VDDQ}
C {iopin.sym} 20 -300 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=MPnx W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -90 0 1 {name=l1 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 120 -60 0 1 {name=l2 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MNnx W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 90 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {capa.sym} 160 80 0 0 {name=cw_nx m=1 value=1f}
C {lab_pin.sym} 160 110 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=MPnt W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -130 0 1 {name=l6 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 280 -100 0 1 {name=l7 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 360 -100 0 0 {name=MPnr W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -100 0 0 {name=l8 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 380 -130 0 1 {name=l9 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 380 -100 0 1 {name=l10 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 260 20 0 0 {name=MNnt W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 20 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 110 0 0 {name=MNnr W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 110 0 0 {name=l12 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 280 140 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 110 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 180 3 0 {name=MNng W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 200 3 1 {name=l15 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 480 160 3 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 100 3 1 {name=MPng W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 120 1 1 {name=l17 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 560 240 0 0 {name=MNnz W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 270 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 240 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {capa.sym} 620 100 0 0 {name=cw_nb m=1 value=2f}
C {lab_pin.sym} 620 130 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {capa.sym} 620 -110 2 0 {name=cw_nt m=1 value=2f}
C {lab_pin.sym} 620 -140 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MPr W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 410 0 1 {name=l22 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 120 440 0 1 {name=l23 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 100 560 0 0 {name=MNr W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 590 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 560 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 -160 0 0 {name=MPma1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 -190 0 1 {name=l26 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 760 -160 0 1 {name=l27 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 740 -80 0 0 {name=MPma2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 -80 0 1 {name=l28 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 740 80 0 0 {name=MNma2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 80 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 160 0 0 {name=MNma1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 190 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 160 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=MPmb1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -190 0 1 {name=l32 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 920 -160 0 1 {name=l33 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 0 {name=MPmb2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -80 0 1 {name=l34 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=MNmb2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 80 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MNmb1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 190 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -160 0 0 {name=MPmc1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -190 0 1 {name=l38 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1080 -160 0 1 {name=l39 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -80 0 0 {name=MPmc2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -80 0 1 {name=l40 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1060 80 0 0 {name=MNmc2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 80 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 160 0 0 {name=MNmc1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 190 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 160 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -160 0 0 {name=MPmd1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 -190 0 1 {name=l44 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1240 -160 0 1 {name=l45 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -80 0 0 {name=MPmd2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 -80 0 1 {name=l46 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1220 80 0 0 {name=MNmd2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 80 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 160 0 0 {name=MNmd1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 190 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 160 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 560 0 0 {name=MNrmq W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 590 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 560 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 580 0 0 {name=cw_mq m=1 value=2f}
C {lab_pin.sym} 1400 610 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 1460 580 0 0 {name=cw_mqb m=1 value=2f}
C {lab_pin.sym} 1460 610 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -60 0 0 {name=MPpx W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -90 0 1 {name=l54 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1460 -60 0 1 {name=l55 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1440 60 0 0 {name=MNpx W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 90 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 60 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 80 0 0 {name=cw_px m=1 value=1f}
C {lab_pin.sym} 1500 110 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MPpt W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -130 0 1 {name=l59 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1620 -100 0 1 {name=l60 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MPpr W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -100 0 0 {name=l61 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1720 -130 0 1 {name=l62 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1720 -100 0 1 {name=l63 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1600 20 0 0 {name=MNpt W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 20 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 110 0 0 {name=MNpr W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 110 0 0 {name=l65 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1620 140 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 110 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 180 3 0 {name=MNpg W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 200 3 1 {name=l68 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1820 160 3 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1820 100 3 1 {name=MPpg W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 80 1 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 120 1 1 {name=l71 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1900 240 0 0 {name=MNpz W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 240 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 270 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 240 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {capa.sym} 1960 100 0 0 {name=cw_pb m=1 value=2f}
C {lab_pin.sym} 1960 130 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {capa.sym} 1960 -110 2 0 {name=cw_pt m=1 value=2f}
C {lab_pin.sym} 1960 -140 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -160 0 0 {name=MPsa1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -190 0 1 {name=l77 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2100 -160 0 1 {name=l78 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -80 0 0 {name=MPsa2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 -80 0 1 {name=l79 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2080 80 0 0 {name=MNsa2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 80 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 160 0 0 {name=MNsa1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 190 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 160 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -160 0 0 {name=MPsb1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 -190 0 1 {name=l83 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2260 -160 0 1 {name=l84 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -80 0 0 {name=MPsb2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 -80 0 1 {name=l85 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2240 80 0 0 {name=MNsb2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 80 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 160 0 0 {name=MNsb1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 190 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 160 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -160 0 0 {name=MPsc1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -190 0 1 {name=l89 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2420 -160 0 1 {name=l90 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -80 0 0 {name=MPsc2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -80 0 1 {name=l91 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2400 80 0 0 {name=MNsc2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 80 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=MNsc1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 190 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 160 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -160 0 0 {name=MPsd1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 -190 0 1 {name=l95 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2580 -160 0 1 {name=l96 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -80 0 0 {name=MPsd2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 -80 0 1 {name=l97 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2560 80 0 0 {name=MNsd2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 80 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 160 0 0 {name=MNsd1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 190 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 160 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 560 0 0 {name=MNrsq W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2680 590 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 560 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {capa.sym} 2720 580 0 0 {name=cw_sq m=1 value=2f}
C {lab_pin.sym} 2720 610 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {capa.sym} 2760 580 0 0 {name=cw_sqb m=1 value=2f}
C {lab_pin.sym} 2760 610 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -60 0 0 {name=MPbi W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -90 0 1 {name=l105 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2820 -60 0 1 {name=l106 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2800 60 0 0 {name=MNbi W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 90 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 60 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {capa.sym} 2860 80 0 0 {name=cw_bi m=1 value=1f}
C {lab_pin.sym} 2860 110 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -60 0 0 {name=MPoi W=6.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 -90 0 1 {name=l110 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2940 -60 0 1 {name=l111 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2920 60 0 0 {name=MNoi W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 90 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 60 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {capa.sym} 2980 60 0 0 {name=cw_i m=1 value=10f}
C {lab_pin.sym} 2980 90 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -60 0 0 {name=MPbib W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -90 0 1 {name=l115 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3120 -60 0 1 {name=l116 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3100 60 0 0 {name=MNbib W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 90 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 60 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 3160 80 0 0 {name=cw_bib m=1 value=1f}
C {lab_pin.sym} 3160 110 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3220 -60 0 0 {name=MPoib W=6.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3240 -90 0 1 {name=l120 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3240 -60 0 1 {name=l121 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3220 60 0 0 {name=MNoib W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3240 90 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3240 60 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {capa.sym} 3280 60 0 0 {name=cw_ib m=1 value=10f}
C {lab_pin.sym} 3280 90 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -60 0 0 {name=MPbq W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 -90 0 1 {name=l125 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3420 -60 0 1 {name=l126 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3400 60 0 0 {name=MNbq W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 90 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 60 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 3460 80 0 0 {name=cw_bq m=1 value=1f}
C {lab_pin.sym} 3460 110 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3520 -60 0 0 {name=MPoq W=6.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3540 -90 0 1 {name=l130 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3540 -60 0 1 {name=l131 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3520 60 0 0 {name=MNoq W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3540 90 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3540 60 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {capa.sym} 3580 60 0 0 {name=cw_q m=1 value=10f}
C {lab_pin.sym} 3580 90 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -60 0 0 {name=MPbqb W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3720 -90 0 1 {name=l135 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3720 -60 0 1 {name=l136 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3700 60 0 0 {name=MNbqb W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3720 90 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 60 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {capa.sym} 3760 80 0 0 {name=cw_bqb m=1 value=1f}
C {lab_pin.sym} 3760 110 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3820 -60 0 0 {name=MPoqb W=6.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3840 -90 0 1 {name=l140 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3840 -60 0 1 {name=l141 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3820 60 0 0 {name=MNoqb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3840 90 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3840 60 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {capa.sym} 3880 60 0 0 {name=cw_qb m=1 value=10f}
C {lab_pin.sym} 3880 90 0 0 {name=l144 sig_type=std_logic lab=VSS}
