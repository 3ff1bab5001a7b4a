v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Rcp W=1 L=11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l_Rcp_P sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 280 0 0 0 {name=l_Rcp_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 0 0 0 {name=Rcn W=1 L=11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -30 0 0 {name=l_Rcn_P sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 420 0 0 0 {name=l_Rcn_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=Mcip W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 0 0 0 {name=l_Mcip_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mcin W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 0 0 0 {name=l_Mcin_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=Mctail W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 30 0 0 {name=l_Mctail_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l_Mctail_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=Mfp W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l_Mfp_D sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1020 0 0 0 {name=l_Mfp_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 0 0 0 {name=Mfn W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -30 0 0 {name=l_Mfn_D sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1160 0 0 0 {name=l_Mfn_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Msp W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 30 0 0 {name=l_Msp_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l_Msp_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=Msn W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 30 0 0 {name=l_Msn_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 0 0 0 {name=l_Msn_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=Map W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 0 0 0 {name=l_Map_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=Man W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 0 0 0 {name=l_Man_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1840 0 0 0 {name=Mamd W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 -30 0 0 {name=l_Mamd_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1860 0 0 0 {name=l_Mamd_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1980 0 0 0 {name=Mamo W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 -30 0 0 {name=l_Mamo_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2000 0 0 0 {name=l_Mamo_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2120 0 0 0 {name=Matail W=12 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 30 0 0 {name=l_Matail_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 0 0 0 {name=l_Matail_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2260 0 0 0 {name=Mabd W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 30 0 0 {name=l_Mabd_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 0 0 0 {name=l_Mabd_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Mabo W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 30 0 0 {name=l_Mabo_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l_Mabo_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 0 0 0 {name=Mbp W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2560 0 0 0 {name=l_Mbp_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 0 0 0 {name=Mbn W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2700 0 0 0 {name=l_Mbn_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2820 0 0 0 {name=Mbmd W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2840 -30 0 0 {name=l_Mbmd_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2840 0 0 0 {name=l_Mbmd_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 2960 0 0 0 {name=Mbmo W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 -30 0 0 {name=l_Mbmo_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2980 0 0 0 {name=l_Mbmo_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=Mbtail W=12 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 30 0 0 {name=l_Mbtail_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 0 0 0 {name=l_Mbtail_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3240 0 0 0 {name=Mbbd W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3260 30 0 0 {name=l_Mbbd_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 0 0 0 {name=l_Mbbd_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3380 0 0 0 {name=Mbbo W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3400 30 0 0 {name=l_Mbbo_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 0 0 0 {name=l_Mbbo_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3520 0 0 0 {name=Mzap W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3540 -30 0 0 {name=l_Mzap_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3540 0 0 0 {name=l_Mzap_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3660 0 0 0 {name=Mzan W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3680 30 0 0 {name=l_Mzan_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 0 0 0 {name=l_Mzan_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=Mzbp W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3820 -30 0 0 {name=l_Mzbp_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3820 0 0 0 {name=l_Mzbp_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3940 0 0 0 {name=Mzbn W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3960 30 0 0 {name=l_Mzbn_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 0 0 0 {name=l_Mzbn_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4080 0 0 0 {name=Mkap W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4100 -30 0 0 {name=l_Mkap_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 4100 0 0 0 {name=l_Mkap_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 4220 0 0 0 {name=Mkan W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4240 30 0 0 {name=l_Mkan_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4240 0 0 0 {name=l_Mkan_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4360 0 0 0 {name=Mkbp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4380 -30 0 0 {name=l_Mkbp_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 4380 0 0 0 {name=l_Mkbp_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=Mkbn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 30 0 0 {name=l_Mkbn_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 0 0 0 {name=l_Mkbn_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4640 0 0 0 {name=Moutpp W=4.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4660 -30 0 0 {name=l_Moutpp_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 4660 0 0 0 {name=l_Moutpp_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 4780 0 0 0 {name=Moutpn W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4800 30 0 0 {name=l_Moutpn_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4800 0 0 0 {name=l_Moutpn_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4920 0 0 0 {name=Moutnp W=4.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4940 -30 0 0 {name=l_Moutnp_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 4940 0 0 0 {name=l_Moutnp_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 5060 0 0 0 {name=Moutnn W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5080 30 0 0 {name=l_Moutnn_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5080 0 0 0 {name=l_Moutnn_B sig_type=std_logic lab=VSS}
C {capa.sym} 5200 0 0 0 {name=cw_cp m=1 value=2f}
C {lab_pin.sym} 5200 30 0 0 {name=l_cw_cp_m sig_type=std_logic lab=VSS}
C {capa.sym} 5340 0 0 0 {name=cw_cn m=1 value=2f}
C {lab_pin.sym} 5340 30 0 0 {name=l_cw_cn_m sig_type=std_logic lab=VSS}
C {capa.sym} 5480 0 0 0 {name=cw_fp m=1 value=2f}
C {lab_pin.sym} 5480 30 0 0 {name=l_cw_fp_m sig_type=std_logic lab=VSS}
C {capa.sym} 5620 0 0 0 {name=cw_fn m=1 value=2f}
C {lab_pin.sym} 5620 30 0 0 {name=l_cw_fn_m sig_type=std_logic lab=VSS}
C {capa.sym} 5760 0 0 0 {name=cw_ya m=1 value=1f}
C {lab_pin.sym} 5760 30 0 0 {name=l_cw_ya_m sig_type=std_logic lab=VSS}
C {capa.sym} 5900 0 0 0 {name=cw_yb m=1 value=1f}
C {lab_pin.sym} 5900 30 0 0 {name=l_cw_yb_m sig_type=std_logic lab=VSS}
C {capa.sym} 6040 0 0 0 {name=cw_outp m=1 value=2f}
C {lab_pin.sym} 6040 30 0 0 {name=l_cw_outp_m sig_type=std_logic lab=VSS}
C {capa.sym} 6180 0 0 0 {name=cw_outn m=1 value=2f}
C {lab_pin.sym} 6180 30 0 0 {name=l_cw_outn_m sig_type=std_logic lab=VSS}
N 1580 -30 1580 -80 {}
N 1820 0 1820 -80 {}
N 1960 0 1960 -80 {}
N 2280 -30 2280 -80 {}
N 1860 30 1860 80 {}
N 200 -80 200 80 {}
N 200 -80 1580 -80 {}
N 1580 -80 1820 -80 {}
N 1820 -80 1960 -80 {}
N 1960 -80 2280 -80 {}
N 200 80 1860 80 {}
N 2140 -30 2140 -100 {}
N 1580 30 1580 100 {}
N 1720 30 1720 100 {}
N 180 -100 180 100 {}
N 180 -100 2140 -100 {}
N 180 100 1580 100 {}
N 1580 100 1720 100 {}
N 840 0 840 -120 {}
N 1260 0 1260 -120 {}
N 1400 0 1400 -120 {}
N 2100 0 2100 -120 {}
N 2240 0 2240 -120 {}
N 2380 0 2380 -120 {}
N 3080 0 3080 -120 {}
N 3220 0 3220 -120 {}
N 3360 0 3360 -120 {}
C {ipin.sym} -240 -120 0 0 {name=p1 lab=bias}
N -240 -120 840 -120 {}
N 840 -120 1260 -120 {}
N 1260 -120 1400 -120 {}
N 1400 -120 2100 -120 {}
N 2100 -120 2240 -120 {}
N 2240 -120 2380 -120 {}
N 2380 -120 3080 -120 {}
N 3080 -120 3220 -120 {}
N 3220 -120 3360 -120 {}
N 2560 -30 2560 -140 {}
N 2800 0 2800 -140 {}
N 2940 0 2940 -140 {}
N 3260 -30 3260 -140 {}
N 2840 30 2840 120 {}
N 160 -140 160 120 {}
N 160 -140 2560 -140 {}
N 2560 -140 2800 -140 {}
N 2800 -140 2940 -140 {}
N 2940 -140 3260 -140 {}
N 160 120 2840 120 {}
N 3120 -30 3120 -160 {}
N 2560 30 2560 140 {}
N 2700 30 2700 140 {}
N 140 -160 140 140 {}
N 140 -160 3120 -160 {}
N 140 140 2560 140 {}
N 2560 140 2700 140 {}
N 600 -30 600 -180 {}
N 1120 0 1120 -180 {}
N 5340 -30 5340 -180 {}
N 440 30 440 160 {}
N 120 -180 120 160 {}
N 120 -180 600 -180 {}
N 600 -180 1120 -180 {}
N 1120 -180 5340 -180 {}
N 120 160 440 160 {}
N 740 -30 740 -200 {}
N 980 0 980 -200 {}
N 5200 -30 5200 -200 {}
N 300 30 300 180 {}
N 100 -200 100 180 {}
N 100 -200 740 -200 {}
N 740 -200 980 -200 {}
N 980 -200 5200 -200 {}
N 100 180 300 180 {}
N 880 -30 880 -220 {}
N 600 30 600 200 {}
N 740 30 740 200 {}
N 80 -220 80 200 {}
N 80 -220 880 -220 {}
N 80 200 600 200 {}
N 600 200 740 200 {}
N 1440 -30 1440 -240 {}
N 1680 0 1680 -240 {}
N 2520 0 2520 -240 {}
N 5620 -30 5620 -240 {}
N 1160 30 1160 220 {}
N 60 -240 60 220 {}
N 60 -240 1440 -240 {}
N 1440 -240 1680 -240 {}
N 1680 -240 2520 -240 {}
N 2520 -240 5620 -240 {}
N 60 220 1160 220 {}
N 1300 -30 1300 -260 {}
N 1540 0 1540 -260 {}
N 2660 0 2660 -260 {}
N 5480 -30 5480 -260 {}
N 1020 30 1020 240 {}
N 40 -260 40 240 {}
N 40 -260 1300 -260 {}
N 1300 -260 1540 -260 {}
N 1540 -260 2660 -260 {}
N 2660 -260 5480 -260 {}
N 40 240 1020 240 {}
N 700 0 700 -280 {}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=inn}
N -200 -280 700 -280 {}
N 560 0 560 -300 {}
C {ipin.sym} -160 -300 0 0 {name=p3 lab=inp}
N -160 -300 560 -300 {}
N 5080 -30 5080 -320 {}
N 6180 -30 6180 -320 {}
N 4940 30 4940 260 {}
N 20 -320 20 260 {}
C {opin.sym} -320 -320 0 0 {name=p4 lab=outn}
N -320 -320 20 -320 {}
N 20 -320 5080 -320 {}
N 5080 -320 6180 -320 {}
N 20 260 4940 260 {}
N 4800 -30 4800 -340 {}
N 6040 -30 6040 -340 {}
N 4660 30 4660 280 {}
N 0 -340 0 280 {}
C {opin.sym} -280 -340 0 0 {name=p5 lab=outp}
N -280 -340 0 -340 {}
N 0 -340 4800 -340 {}
N 4800 -340 6040 -340 {}
N 0 280 4660 280 {}
N 1720 -30 1720 -360 {}
N 2420 -30 2420 -360 {}
N 3500 0 3500 -360 {}
N 3640 0 3640 -360 {}
N 5760 -30 5760 -360 {}
N 2000 30 2000 300 {}
N -20 -360 -20 300 {}
N -20 -360 1720 -360 {}
N 1720 -360 2420 -360 {}
N 2420 -360 3500 -360 {}
N 3500 -360 3640 -360 {}
N 3640 -360 5760 -360 {}
N -20 300 2000 300 {}
N 2700 -30 2700 -380 {}
N 3400 -30 3400 -380 {}
N 3780 0 3780 -380 {}
N 3920 0 3920 -380 {}
N 5900 -30 5900 -380 {}
N 2980 30 2980 320 {}
N -40 -380 -40 320 {}
N -40 -380 2700 -380 {}
N 2700 -380 3400 -380 {}
N 3400 -380 3780 -380 {}
N 3780 -380 3920 -380 {}
N 3920 -380 5900 -380 {}
N -40 320 2980 320 {}
N 3680 -30 3680 -400 {}
N 4060 0 4060 -400 {}
N 4200 0 4200 -400 {}
N 4520 -30 4520 -400 {}
N 4620 0 4620 -400 {}
N 4760 0 4760 -400 {}
N 3540 30 3540 340 {}
N 4380 30 4380 340 {}
N -60 -400 -60 340 {}
N -60 -400 3680 -400 {}
N 3680 -400 4060 -400 {}
N 4060 -400 4200 -400 {}
N 4200 -400 4520 -400 {}
N 4520 -400 4620 -400 {}
N 4620 -400 4760 -400 {}
N -60 340 3540 340 {}
N 3540 340 4380 340 {}
N 3960 -30 3960 -420 {}
N 4240 -30 4240 -420 {}
N 4340 0 4340 -420 {}
N 4480 0 4480 -420 {}
N 4900 0 4900 -420 {}
N 5040 0 5040 -420 {}
N 3820 30 3820 360 {}
N 4100 30 4100 360 {}
N -80 -420 -80 360 {}
N -80 -420 3960 -420 {}
N 3960 -420 4240 -420 {}
N 4240 -420 4340 -420 {}
N 4340 -420 4480 -420 {}
N 4480 -420 4900 -420 {}
N 4900 -420 5040 -420 {}
N -80 360 3820 360 {}
N 3820 360 4100 360 {}
C {iopin.sym} -360 400 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -400 400 0 0 {name=p7 lab=VSS}
T {Rcp: about 0.35 v swing, keeps the shifters high} 300 440 0 0 0.25 0.25 {}
T {Mcip, Mcin: matched input pair} 300 470 0 0 0.25 0.25 {}
T {Mctail: input tail from the line bias} 300 500 0 0 0.25 0.25 {}
T {Mfp, Mfn: wide followers, small shift} 300 530 0 0 0.25 0.25 {}
T {Msp, Msn: follower sinks, fast falling edge} 300 560 0 0 0.25 0.25 {}
T {Map: low threshold, low common mode} 300 590 0 0 0.25 0.25 {}
T {Mamd: mirror, fast enough for 1 ghz} 300 620 0 0 0.25 0.25 {}
T {Matail: 150 ua amplifier tail} 300 650 0 0 0.25 0.25 {}
T {Mbp: twin of the other amplifier} 300 680 0 0 0.25 0.25 {}
T {Mzap: balanced rise and fall} 300 710 0 0 0.25 0.25 {}
T {Mkap: weak cross coupling, aligns edges} 300 740 0 0 0.25 0.25 {}
T {Moutpp: drives a tap and a buffer} 300 770 0 0 0.25 0.25 {}
T {cw_cp, cw_cn, cw_fp, cw_fn, cw_ya, cw_yb, cw_outp, cw_outn: estimated wire on each internal and output net} 300 800 0 0 0.25 0.25 {}
T {Mabd, Mabo, Mbbd, Mbbo: bleed that keeps each mirror diode on when its pair steers fully, with its twin at the output} 300 830 0 0 0.25 0.25 {}
T {drawn by xschem/draw.tcl from xschem/src/restore.tcl} 300 -500 0 0 0.25 0.25 {}
