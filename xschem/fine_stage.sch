v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mip W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 0 0 0 {name=l_Mip_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=Min W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 0 0 0 {name=l_Min_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=Mtail W=4.8 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 30 0 0 {name=l_Mtail_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 0 0 0 {name=l_Mtail_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=Mlp W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 0 {name=l_Mlp_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 740 0 0 0 {name=l_Mlp_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 0 0 0 {name=Mln W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -30 0 0 {name=l_Mln_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 880 0 0 0 {name=l_Mln_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=Rlp W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l_Rlp_P sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 980 0 0 0 {name=l_Rlp_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1140 0 0 0 {name=Rln W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -30 0 0 {name=l_Rln_P sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1120 0 0 0 {name=l_Rln_B sig_type=std_logic lab=VSS}
C {capa.sym} 1280 0 0 0 {name=cw_outp m=1 value=4f}
C {lab_pin.sym} 1280 30 0 0 {name=l_cw_outp_m sig_type=std_logic lab=VSS}
C {capa.sym} 1420 0 0 0 {name=cw_outn m=1 value=4f}
C {lab_pin.sym} 1420 30 0 0 {name=l_cw_outn_m sig_type=std_logic lab=VSS}
N 560 0 560 -80 {}
C {ipin.sym} 0 -80 0 0 {name=p1 lab=bias}
N 0 -80 560 -80 {}
N 420 0 420 -100 {}
C {ipin.sym} 40 -100 0 0 {name=p2 lab=inn}
N 40 -100 420 -100 {}
N 280 0 280 -120 {}
C {ipin.sym} 80 -120 0 0 {name=p3 lab=inp}
N 80 -120 280 -120 {}
N 320 -30 320 -140 {}
N 1420 -30 1420 -140 {}
N 880 30 880 80 {}
N 1140 30 1140 80 {}
N 200 -140 200 80 {}
C {opin.sym} -120 -140 0 0 {name=p4 lab=outn}
N -120 -140 200 -140 {}
N 200 -140 320 -140 {}
N 320 -140 1420 -140 {}
N 200 80 880 80 {}
N 880 80 1140 80 {}
N 460 -30 460 -160 {}
N 1280 -30 1280 -160 {}
N 740 30 740 100 {}
N 1000 30 1000 100 {}
N 180 -160 180 100 {}
C {opin.sym} -80 -160 0 0 {name=p5 lab=outp}
N -80 -160 180 -160 {}
N 180 -160 460 -160 {}
N 460 -160 1280 -160 {}
N 180 100 740 100 {}
N 740 100 1000 100 {}
N 600 -30 600 -180 {}
N 320 30 320 120 {}
N 460 30 460 120 {}
N 160 -180 160 120 {}
N 160 -180 600 -180 {}
N 160 120 320 120 {}
N 320 120 460 120 {}
N 700 0 700 -200 {}
N 840 0 840 -200 {}
C {ipin.sym} -40 -200 0 0 {name=p6 lab=vswing}
N -40 -200 700 -200 {}
N 700 -200 840 -200 {}
C {iopin.sym} -160 160 0 0 {name=p7 lab=VDDQ}
C {iopin.sym} -200 160 0 0 {name=p8 lab=VSS}
T {Mip, Min: wide enough to switch the tail fully on the code-0 swing at ff} 300 200 0 0 0.25 0.25 {}
T {Mtail: fixed slew current, six times the bias diode} 300 230 0 0 0.25 0.25 {}
T {Mlp, Mln: triode trim of the load, set by the replica; nearly off at the top code} 300 260 0 0 0.25 0.25 {}
T {Rlp, Rln: poly sets the top-code load, so the slowest edge settles on an RC} 300 290 0 0 0.25 0.25 {}
T {cw_outp, cw_outn: estimated wire to the next stage} 300 320 0 0 0.25 0.25 {}
T {drawn by xschem/draw.tcl from xschem/src/fine_stage.tcl} 300 -280 0 0 0.25 0.25 {}
