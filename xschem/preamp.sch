v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=2.85 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l_R1_P sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 280 0 0 0 {name=l_R1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 0 0 0 {name=R2 W=2.85 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -30 0 0 {name=l_R2_P sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 420 0 0 0 {name=l_R2_B sig_type=std_logic lab=VSS}
C {capa.sym} 580 0 0 0 {name=cw_outn m=1 value=5f}
C {lab_pin.sym} 580 30 0 0 {name=l_cw_outn_m sig_type=std_logic lab=VSS}
C {capa.sym} 720 0 0 0 {name=cw_outp m=1 value=5f}
C {lab_pin.sym} 720 30 0 0 {name=l_cw_outp_m sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 0 0 0 {name=M1 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 0 0 0 {name=l_M1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M2 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 0 0 0 {name=l_M2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=Mcas W=19.32 L=0.25 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 0 0 0 {name=l_Mcas_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M4 W=2 L=0.5 nf=1 mult=46 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 30 0 0 {name=l_M4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l_M4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=Mrc W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 0 0 0 {name=l_Mrc_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 30 0 0 {name=l_M3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l_M3_B sig_type=std_logic lab=VSS}
N 1120 0 1120 -80 {}
N 1260 0 1260 -80 {}
N 1440 -30 1440 -80 {}
N 1400 0 1400 -80 {}
N 1540 0 1540 -80 {}
C {ipin.sym} -40 -80 0 0 {name=p1 lab=ib}
N -40 -80 1120 -80 {}
N 1120 -80 1260 -80 {}
N 1260 -80 1400 -80 {}
N 1400 -80 1440 -80 {}
N 1440 -80 1540 -80 {}
N 980 0 980 -100 {}
C {ipin.sym} 0 -100 0 0 {name=p2 lab=inn}
N 0 -100 980 -100 {}
N 840 0 840 -120 {}
C {ipin.sym} 40 -120 0 0 {name=p3 lab=inp}
N 40 -120 840 -120 {}
N 580 -30 580 -140 {}
N 880 -30 880 -140 {}
N 300 30 300 80 {}
N 200 -140 200 80 {}
C {opin.sym} -120 -140 0 0 {name=p4 lab=outn}
N -120 -140 200 -140 {}
N 200 -140 580 -140 {}
N 580 -140 880 -140 {}
N 200 80 300 80 {}
N 720 -30 720 -160 {}
N 1020 -30 1020 -160 {}
N 440 30 440 100 {}
N 180 -160 180 100 {}
C {opin.sym} -80 -160 0 0 {name=p5 lab=outp}
N -80 -160 180 -160 {}
N 180 -160 720 -160 {}
N 720 -160 1020 -160 {}
N 180 100 440 100 {}
N 1580 -30 1580 -180 {}
N 1440 30 1440 120 {}
N 160 -180 160 120 {}
N 160 -180 1580 -180 {}
N 160 120 1440 120 {}
N 1300 -30 1300 -200 {}
N 1160 30 1160 140 {}
N 140 -200 140 140 {}
N 140 -200 1300 -200 {}
N 140 140 1160 140 {}
N 1160 -30 1160 -220 {}
N 880 30 880 160 {}
N 1020 30 1020 160 {}
N 120 -220 120 160 {}
N 120 -220 1160 -220 {}
N 120 160 880 160 {}
N 880 160 1020 160 {}
C {iopin.sym} -160 200 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -200 200 0 0 {name=p7 lab=VSS}
T {R1, R2: 1.1 kohm sets gain and common mode with the tail, same poly as bias_gen R2} 300 240 0 0 0.25 0.25 {}
T {R1, R2: res_high_po has no voltage term, so no false operating point at large voltage} 300 270 0 0 0.25 0.25 {}
T {cw_outn, cw_outp: route to the next stage} 300 300 0 0 0.25 0.25 {}
T {M1, M2: small and short, so the common source follows a falling pad} 300 330 0 0 0.25 0.25 {}
T {Mcas: 46 times Mrc, keeps the mirror's drain off the common source} 300 360 0 0 0.25 0.25 {}
T {M4: 46 units of M3 give the tail current} 300 390 0 0 0.25 0.25 {}
T {Mrc: weak top device holds M3 near the edge of triode, so M4 works with the tail as low as 0.3 V} 300 420 0 0 0.25 0.25 {}
T {M3: unit of the tail mirror} 300 450 0 0 0.25 0.25 {}
T {drawn by xschem/draw.tcl from xschem/src/preamp.tcl} 300 -300 0 0 0.25 0.25 {}
