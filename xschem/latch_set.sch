v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mtn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 0 0 0 {name=l_Mtn_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=Mtp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 0 0 0 {name=l_Mtp_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=Mna W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 0 0 0 {name=l_Mna_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mnb W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 0 {name=l_Mnb_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l_Mnb_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 0 0 {name=Mpa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -30 0 0 {name=l_Mpa_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 880 0 0 0 {name=l_Mpa_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mpb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l_Mpb_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1020 0 0 0 {name=l_Mpb_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=Mkn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 30 0 0 {name=l_Mkn_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 0 0 0 {name=l_Mkn_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mkp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -30 0 0 {name=l_Mkp_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1300 0 0 0 {name=l_Mkp_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=Mhn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 0 0 0 {name=l_Mhn_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=Mhp W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 0 0 0 {name=l_Mhp_B sig_type=std_logic lab=VDDQ}
N 280 0 280 -80 {}
N 1540 0 1540 -80 {}
C {ipin.sym} 0 -80 0 0 {name=p1 lab=ck}
N 0 -80 280 -80 {}
N 280 -80 1540 -80 {}
N 420 0 420 -100 {}
N 1400 0 1400 -100 {}
C {ipin.sym} -40 -100 0 0 {name=p2 lab=ckb}
N -40 -100 420 -100 {}
N 420 -100 1400 -100 {}
N 460 -30 460 -120 {}
N 320 30 320 80 {}
N 200 -120 200 80 {}
C {ipin.sym} 40 -120 0 0 {name=p3 lab=d}
N 40 -120 200 -120 {}
N 200 -120 460 -120 {}
N 200 80 320 80 {}
N 1160 -30 1160 -140 {}
N 1580 -30 1580 -140 {}
N 1300 30 1300 100 {}
N 1440 30 1440 100 {}
N 180 -140 180 100 {}
N 180 -140 1160 -140 {}
N 1160 -140 1580 -140 {}
N 180 100 1300 100 {}
N 1300 100 1440 100 {}
N 600 -30 600 -160 {}
N 1120 0 1120 -160 {}
N 1260 0 1260 -160 {}
N 880 30 880 120 {}
N 1020 30 1020 120 {}
N 160 -160 160 120 {}
C {opin.sym} -120 -160 0 0 {name=p4 lab=qb}
N -120 -160 160 -160 {}
N 160 -160 600 -160 {}
N 600 -160 1120 -160 {}
N 1120 -160 1260 -160 {}
N 160 120 880 120 {}
N 880 120 1020 120 {}
N 700 0 700 -180 {}
N 980 0 980 -180 {}
C {ipin.sym} -80 -180 0 0 {name=p5 lab=rst_n}
N -80 -180 700 -180 {}
N 700 -180 980 -180 {}
N 740 -30 740 -200 {}
N 600 30 600 140 {}
N 140 -200 140 140 {}
N 140 -200 740 -200 {}
N 140 140 600 140 {}
N 320 -30 320 -220 {}
N 560 0 560 -220 {}
N 840 0 840 -220 {}
N 1440 -30 1440 -220 {}
N 460 30 460 160 {}
N 1580 30 1580 160 {}
N 120 -220 120 160 {}
N 120 -220 320 -220 {}
N 320 -220 560 -220 {}
N 560 -220 840 -220 {}
N 840 -220 1440 -220 {}
N 120 160 460 160 {}
N 460 160 1580 160 {}
C {iopin.sym} -160 200 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -200 200 0 0 {name=p7 lab=VSS}
T {Mtn, Mtp: minimum, light data load} 300 240 0 0 0.25 0.25 {}
T {Mna, Mnb, Mpa, Mpb: series nmos widened, reset holds qb high} 300 270 0 0 0.25 0.25 {}
T {Mkn, Mkp: weak keeper, minimum} 300 300 0 0 0.25 0.25 {}
T {Mhn, Mhp: keeper switch, minimum} 300 330 0 0 0.25 0.25 {}
T {drawn by xschem/draw.tcl from xschem/src/latch_set.tcl} 300 -300 0 0 0.25 0.25 {}
