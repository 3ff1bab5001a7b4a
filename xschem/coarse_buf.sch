v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1p W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l_M1p_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 320 0 0 0 {name=l_M1p_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 0 {name=M1n W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 30 0 0 {name=l_M1n_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l_M1n_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=M2p W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 -30 0 0 {name=l_M2p_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 600 0 0 0 {name=l_M2p_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M2n W=3.2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 0 {name=l_M2n_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l_M2n_B sig_type=std_logic lab=VSS}
C {capa.sym} 860 0 0 0 {name=cw_mid m=1 value=1f}
C {lab_pin.sym} 860 30 0 0 {name=l_cw_mid_m sig_type=std_logic lab=VSS}
N 280 0 280 -80 {}
N 420 0 420 -80 {}
C {ipin.sym} 100 -80 0 0 {name=p1 lab=a}
N 100 -80 280 -80 {}
N 280 -80 420 -80 {}
N 460 -30 460 -100 {}
N 560 0 560 -100 {}
N 700 0 700 -100 {}
N 860 -30 860 -100 {}
N 320 30 320 80 {}
N 200 -100 200 80 {}
N 200 -100 460 -100 {}
N 460 -100 560 -100 {}
N 560 -100 700 -100 {}
N 700 -100 860 -100 {}
N 200 80 320 80 {}
N 740 -30 740 -120 {}
N 600 30 600 100 {}
N 180 -120 180 100 {}
C {opin.sym} 60 -120 0 0 {name=p2 lab=y}
N 60 -120 180 -120 {}
N 180 -120 740 -120 {}
N 180 100 600 100 {}
C {iopin.sym} 20 140 0 0 {name=p3 lab=VDDQ}
C {iopin.sym} -20 140 0 0 {name=p4 lab=VSS}
T {M1p: sets the coarse step with M2} 300 180 0 0 0.25 0.25 {}
T {M2p: drives the next buffer and a mux input} 300 210 0 0 0.25 0.25 {}
T {cw_mid: estimated wire between the inverters} 300 240 0 0 0.25 0.25 {}
T {drawn by xschem/draw.tcl from xschem/src/coarse_buf.tcl} 300 -200 0 0 0.25 0.25 {}
