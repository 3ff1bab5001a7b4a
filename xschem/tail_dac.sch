v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 60 0 0 1 {name=p1 lab=ib}
C {opin.sym} 880 -200 0 0 {name=p2 lab=bias}
C {opin.sym} 1340 -170 0 0 {name=p3 lab=iswing}
C {ipin.sym} 2300 -420 0 0 {name=p4 lab=code[5:0]}
C {opin.sym} 3980 -220 0 0 {name=p5 lab=vswing}
C {iopin.sym} -160 80 0 1 {name=p6 lab=VDDQ}
C {iopin.sym} -160 120 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mvr W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 20 -300 0 1 {name=l2 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/res_high_po.sym} 20 -200 0 0 {name=Rvr W=1 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -200 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=Mvma W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -280 0 1 {name=l5 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 220 -250 0 1 {name=l6 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Mva W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=Mvmb W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -280 0 1 {name=l8 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 420 -250 0 1 {name=l9 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 440 -100 0 1 {name=Mvb W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -100 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=Mib W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 90 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=Mvt W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -300 0 0 {name=Cvr model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l15 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/res_high_po.sym} 640 -200 0 0 {name=Rtop W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -230 0 1 {name=l16 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 620 -200 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 -100 0 0 {name=Rbot W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -70 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 20 -270 20 -250 {}
N 20 -250 20 -230 {}
N 20 -250 100 -250 {}
N 100 -250 100 -100 {}
N 100 -100 180 -100 {}
N 220 -220 220 -180 {}
N 220 -180 220 -130 {}
N 180 -250 160 -250 {}
N 160 -250 160 -180 {}
N 160 -180 220 -180 {}
N 220 -180 300 -180 {}
N 300 -180 300 -250 {}
N 300 -250 380 -250 {}
N 420 -220 420 -200 {}
N 420 -200 420 -130 {}
N 420 -200 480 -200 {}
N 480 -200 480 -250 {}
N 480 -250 480 -380 {}
N 480 -250 540 -250 {}
N 540 -250 540 -270 {}
N -60 -380 480 -380 {}
N -60 -380 -60 -300 {}
N -60 -300 -20 -300 {}
N 220 -70 220 -50 {}
N 220 -50 340 -50 {}
N 340 -50 420 -50 {}
N 420 -70 420 -50 {}
N 340 -50 340 -30 {}
N 60 0 140 0 {}
N 140 0 180 0 {}
N 180 0 300 0 {}
N 180 0 180 30 {}
N 140 0 140 60 {}
N 640 -170 640 -150 {}
N 640 -150 640 -130 {}
N 640 -150 520 -150 {}
N 520 -150 520 -100 {}
N 520 -100 460 -100 {}
T {Rvr: the loads' poly, so the unit current is VDDQ/2 over it} -60 160 0 0 0.2 0.2 {}
T {Mva, Mvb, Mvma, Mvmb: slow amplifier, long devices for low offset} -60 190 0 0 0.2 0.2 {}
T {Mib, Mvt: ib diode and the amplifier's tail} -60 220 0 0 0.2 0.2 {}
T {Cvr: dominant pole of the reference loop} -60 250 0 0 0.2 0.2 {}
T {Rtop, Rbot: half of VDDQ, ratio only} -60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=Mvbias W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -330 0 1 {name=l20 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 820 -300 0 1 {name=l21 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=Mndio W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -70 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=Mvunit W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -330 0 1 {name=l24 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1020 -300 0 1 {name=l25 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=Mdio W=2 L=4 nf=1 mult=40 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -70 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -100 0 0 {name=Mbase W=2 L=4 nf=1 mult=43 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -70 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -100 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1180 -240 0 0 {name=Rref W=1 L=12.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -270 0 1 {name=l30 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1160 -240 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 -110 0 0 {name=cw_iswing m=1 value=3f}
C {lab_pin.sym} 1300 -80 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 480 -380 760 -380 {}
N 760 -380 960 -380 {}
N 760 -380 760 -300 {}
N 760 -300 780 -300 {}
N 960 -380 960 -300 {}
N 960 -300 980 -300 {}
N 820 -270 820 -200 {}
N 820 -200 820 -160 {}
N 820 -160 820 -130 {}
N 780 -100 760 -100 {}
N 760 -100 760 -160 {}
N 760 -160 820 -160 {}
N 820 -200 880 -200 {}
N 1020 -270 1020 -160 {}
N 1020 -160 1020 -130 {}
N 980 -100 960 -100 {}
N 960 -100 960 -160 {}
N 960 -160 1020 -160 {}
N 960 -100 960 -40 {}
N 960 -40 1140 -40 {}
N 1140 -40 1140 -100 {}
N 1180 -210 1180 -170 {}
N 1180 -170 1180 -130 {}
N 1180 -170 1300 -170 {}
N 1300 -170 1300 -140 {}
N 1300 -170 1340 -170 {}
T {Mvr, Mvunit, Mvbias: mirror of the reference current, and the bias diode takes half} 740 -480 0 0 0.2 0.2 {}
T {Mndio: bias diode of the fine and restore tails} 740 40 0 0 0.2 0.2 {}
T {Mdio: forty units make the reference} 740 70 0 0 0.2 0.2 {}
T {Mbase: 43 units put the code-0 swing at 1.5 times the fine pair's full switching at ff} 740 100 0 0 0.2 0.2 {}
T {Rref: same poly and width as the loads} 1200 -260 0 0 0.2 0.2 {}
T {cw_iswing: estimated wire} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=Mbit0 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -70 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -100 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {bus_tap.sym} 1430 -200 2 0 {name=t0 lab=[0]}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -100 0 0 {name=Mbit1 W=2 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -70 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {bus_tap.sym} 1590 -200 2 0 {name=t1 lab=[1]}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -100 0 0 {name=Mbit2 W=2 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1740 -70 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 -100 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {bus_tap.sym} 1750 -200 2 0 {name=t2 lab=[2]}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -100 0 0 {name=Mbit3 W=2 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 -70 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 -100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {bus_tap.sym} 1910 -200 2 0 {name=t3 lab=[3]}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -100 0 0 {name=Mbit4 W=2 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2060 -70 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 -100 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {bus_tap.sym} 2070 -200 2 0 {name=t4 lab=[4]}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=Mbit5 W=2 L=4 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -70 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {bus_tap.sym} 2230 -200 2 0 {name=t5 lab=[5]}
N 1140 -40 1380 -40 {}
N 1380 -40 1540 -40 {}
N 1540 -40 1700 -40 {}
N 1700 -40 1860 -40 {}
N 1860 -40 2020 -40 {}
N 2020 -40 2180 -40 {}
N 1380 -40 1380 -100 {}
N 1540 -40 1540 -100 {}
N 1700 -40 1700 -100 {}
N 1860 -40 1860 -100 {}
N 2020 -40 2020 -100 {}
N 2180 -40 2180 -100 {}
N 1420 -190 1420 -130 {}
N 1580 -190 1580 -130 {}
N 1740 -190 1740 -130 {}
N 1900 -190 1900 -130 {}
N 2060 -190 2060 -130 {}
N 2220 -190 2220 -130 {}
T {Mbit0 to Mbit5: binary weights of one unit} 1380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=Mon[5:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -330 0 1 {name=l45 sig_type=std_logic lab=iswing}
C {lab_pin.sym} 2420 -300 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -360 0 0 {name=Minvp[5:0] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 -390 0 1 {name=l47 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2580 -360 0 1 {name=l48 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -260 0 0 {name=Minvn[5:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 -230 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -260 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -300 0 0 {name=Moff[5:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2780 -330 0 1 {name=l51 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2780 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2300 -200 0 0 {name=w1 sig_type=std_logic lab=src[5:0]}
C {lab_wire.sym} 2680 -300 0 0 {name=w2 sig_type=std_logic lab=codeb[5:0]}
N 1400 -200 2420 -200 {bus=true}
N 2420 -200 2780 -200 {bus=true}
N 2420 -270 2420 -200 {bus=true}
N 2780 -270 2780 -200 {bus=true}
N 2300 -420 2360 -420 {bus=true}
N 2360 -420 2520 -420 {bus=true}
N 2360 -420 2360 -300 {bus=true}
N 2360 -300 2380 -300 {bus=true}
N 2520 -420 2520 -360 {bus=true}
N 2520 -360 2540 -360 {bus=true}
N 2520 -360 2520 -260 {bus=true}
N 2520 -260 2540 -260 {bus=true}
N 2580 -330 2580 -300 {bus=true}
N 2580 -300 2580 -290 {bus=true}
N 2580 -300 2740 -300 {bus=true}
T {Mon, Moff: steering and dump switches alike, one a bit} 2360 -510 0 0 0.2 0.2 {}
T {Minvp, Minvn: minimum inverters for the dump switches} 2360 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -300 0 0 {name=Mrload W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -330 0 1 {name=l53 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3020 -300 0 1 {name=l54 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2980 -300 0 0 {name=l55 sig_type=std_logic lab=vswing}
C {sky130_fd_pr/res_high_po.sym} 3140 -300 0 0 {name=Rrload W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3140 -330 0 1 {name=l56 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3120 -300 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -150 0 0 {name=Mrin W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -150 0 0 {name=l58 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3020 -150 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -50 0 0 {name=Mrtail W=4.8 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -50 0 0 {name=l60 sig_type=std_logic lab=bias}
C {lab_pin.sym} 3020 -20 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -50 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 -280 0 0 {name=Mma W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3480 -310 0 1 {name=l68 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3480 -280 0 1 {name=l69 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3460 -140 0 0 {name=Moa W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3480 -140 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3660 -280 0 0 {name=Mmb W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3680 -310 0 1 {name=l71 sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3680 -280 0 1 {name=l72 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3660 -140 0 1 {name=Mob W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3640 -140 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3540 -30 0 0 {name=Mot W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -30 0 0 {name=l74 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3560 0 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3560 -30 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 -140 0 0 {name=l77 sig_type=std_logic lab=iswing}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 -190 0 0 {name=Ccomp model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3920 -160 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 3020 -270 3020 -230 {}
N 3020 -230 3020 -180 {}
N 3020 -230 3140 -230 {}
N 3140 -270 3140 -230 {}
N 3140 -230 3260 -230 {}
N 3260 -230 3260 -140 {}
N 3260 -140 3440 -140 {}
N 3020 -120 3020 -80 {}
N 3480 -250 3480 -220 {}
N 3480 -220 3480 -170 {}
N 3440 -280 3420 -280 {}
N 3420 -280 3420 -220 {}
N 3420 -220 3480 -220 {}
N 3420 -280 3420 -340 {}
N 3420 -340 3560 -340 {}
N 3560 -340 3560 -280 {}
N 3560 -280 3640 -280 {}
N 3480 -110 3480 -90 {}
N 3480 -90 3560 -90 {}
N 3560 -90 3640 -90 {}
N 3640 -90 3640 -110 {}
N 3560 -90 3560 -60 {}
N 3640 -170 3640 -220 {}
N 3640 -220 3680 -220 {}
N 3680 -250 3680 -220 {}
N 3680 -220 3920 -220 {}
N 3920 -220 3980 -220 {}
N 3720 -140 3680 -140 {}
T {Mrload, Rrload, Mrtail: one fine stage side, fully switched} 2960 60 0 0 0.2 0.2 {}
T {Mrin: the fine stage's pair width} 2960 90 0 0 0.2 0.2 {}
T {Moa, Mob: gates straight on the replica and iswing, so the tail keeps its headroom at the top code} 2960 120 0 0 0.2 0.2 {}
T {Mma, Mmb: lvt mirror, whose diode leaves the pair saturated at code 0 and Mmb at the top code} 2960 150 0 0 0.2 0.2 {}
T {Mot: the amplifier's tail, one to one with Mib} 2960 180 0 0 0.2 0.2 {}
T {Ccomp: dominant pole of the replica loop} 2960 210 0 0 0.2 0.2 {}
