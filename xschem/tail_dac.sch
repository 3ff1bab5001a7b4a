v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Rtop W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l_Rtop_P sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 280 0 0 0 {name=l_Rtop_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 0 0 0 {name=Rbot W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 30 0 0 {name=l_Rbot_M sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_Rbot_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 580 0 0 0 {name=Rvr W=1 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 30 0 0 {name=l_Rvr_M sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 0 0 0 {name=l_Rvr_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mib W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 0 {name=l_Mib_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l_Mib_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=Mvt W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 30 0 0 {name=l_Mvt_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l_Mvt_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mva W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 0 0 0 {name=l_Mva_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=Mvb W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 0 0 0 {name=l_Mvb_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mvma W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -30 0 0 {name=l_Mvma_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1300 0 0 0 {name=l_Mvma_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1420 0 0 0 {name=Mvmb W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 -30 0 0 {name=l_Mvmb_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1440 0 0 0 {name=l_Mvmb_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=Mvr W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -30 0 0 {name=l_Mvr_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1580 0 0 0 {name=l_Mvr_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=Mvunit W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 0 {name=l_Mvunit_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1720 0 0 0 {name=l_Mvunit_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1840 0 0 0 {name=Mvbias W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 -30 0 0 {name=l_Mvbias_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1860 0 0 0 {name=l_Mvbias_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 0 0 0 {name=Cvr model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 0 {name=l_Cvr_c0 sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2120 0 0 0 {name=Mdio W=2 L=4 nf=1 mult=40 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 30 0 0 {name=l_Mdio_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 0 0 0 {name=l_Mdio_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2260 0 0 0 {name=Mbase W=2 L=4 nf=1 mult=43 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 30 0 0 {name=l_Mbase_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 0 0 0 {name=l_Mbase_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Mbit0 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 30 0 0 {name=l_Mbit0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l_Mbit0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2540 0 0 0 {name=Mbit1 W=2 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2560 30 0 0 {name=l_Mbit1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 0 0 0 {name=l_Mbit1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2680 0 0 0 {name=Mbit2 W=2 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2700 30 0 0 {name=l_Mbit2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 0 0 0 {name=l_Mbit2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2820 0 0 0 {name=Mbit3 W=2 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2840 30 0 0 {name=l_Mbit3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 0 0 0 {name=l_Mbit3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2960 0 0 0 {name=Mbit4 W=2 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 30 0 0 {name=l_Mbit4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 0 0 0 {name=l_Mbit4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=Mbit5 W=2 L=4 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 30 0 0 {name=l_Mbit5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 0 0 0 {name=l_Mbit5_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3240 0 0 0 {name=Mon0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 0 0 0 {name=l_Mon0_G sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 3260 0 0 0 {name=l_Mon0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3380 0 0 0 {name=Moff0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3400 -30 0 0 {name=l_Moff0_D sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3400 0 0 0 {name=l_Moff0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3520 0 0 0 {name=Minvp0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3540 -30 0 0 {name=l_Minvp0_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3500 0 0 0 {name=l_Minvp0_G sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 3540 0 0 0 {name=l_Minvp0_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3660 0 0 0 {name=Minvn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3640 0 0 0 {name=l_Minvn0_G sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 3680 30 0 0 {name=l_Minvn0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 0 0 0 {name=l_Minvn0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=Mon1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 0 0 0 {name=l_Mon1_G sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 3820 0 0 0 {name=l_Mon1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3940 0 0 0 {name=Moff1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3960 -30 0 0 {name=l_Moff1_D sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3960 0 0 0 {name=l_Moff1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4080 0 0 0 {name=Minvp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4100 -30 0 0 {name=l_Minvp1_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 4060 0 0 0 {name=l_Minvp1_G sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 4100 0 0 0 {name=l_Minvp1_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 4220 0 0 0 {name=Minvn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4200 0 0 0 {name=l_Minvn1_G sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 4240 30 0 0 {name=l_Minvn1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4240 0 0 0 {name=l_Minvn1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4360 0 0 0 {name=Mon2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4340 0 0 0 {name=l_Mon2_G sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 4380 0 0 0 {name=l_Mon2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=Moff2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 -30 0 0 {name=l_Moff2_D sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 4520 0 0 0 {name=l_Moff2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4640 0 0 0 {name=Minvp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4660 -30 0 0 {name=l_Minvp2_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 4620 0 0 0 {name=l_Minvp2_G sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 4660 0 0 0 {name=l_Minvp2_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 4780 0 0 0 {name=Minvn2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4760 0 0 0 {name=l_Minvn2_G sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 4800 30 0 0 {name=l_Minvn2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4800 0 0 0 {name=l_Minvn2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4920 0 0 0 {name=Mon3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4900 0 0 0 {name=l_Mon3_G sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 4940 0 0 0 {name=l_Mon3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5060 0 0 0 {name=Moff3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5080 -30 0 0 {name=l_Moff3_D sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 5080 0 0 0 {name=l_Moff3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=Minvp3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5220 -30 0 0 {name=l_Minvp3_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 5180 0 0 0 {name=l_Minvp3_G sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 5220 0 0 0 {name=l_Minvp3_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 5340 0 0 0 {name=Minvn3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5320 0 0 0 {name=l_Minvn3_G sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 5360 30 0 0 {name=l_Minvn3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5360 0 0 0 {name=l_Minvn3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5480 0 0 0 {name=Mon4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5460 0 0 0 {name=l_Mon4_G sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 5500 0 0 0 {name=l_Mon4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5620 0 0 0 {name=Moff4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5640 -30 0 0 {name=l_Moff4_D sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 5640 0 0 0 {name=l_Moff4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5760 0 0 0 {name=Minvp4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5780 -30 0 0 {name=l_Minvp4_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 5740 0 0 0 {name=l_Minvp4_G sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 5780 0 0 0 {name=l_Minvp4_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 5900 0 0 0 {name=Minvn4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5880 0 0 0 {name=l_Minvn4_G sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 5920 30 0 0 {name=l_Minvn4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5920 0 0 0 {name=l_Minvn4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6040 0 0 0 {name=Mon5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6020 0 0 0 {name=l_Mon5_G sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 6060 0 0 0 {name=l_Mon5_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6180 0 0 0 {name=Moff5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6200 -30 0 0 {name=l_Moff5_D sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 6200 0 0 0 {name=l_Moff5_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6320 0 0 0 {name=Minvp5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6340 -30 0 0 {name=l_Minvp5_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 6300 0 0 0 {name=l_Minvp5_G sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 6340 0 0 0 {name=l_Minvp5_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 6460 0 0 0 {name=Minvn5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6440 0 0 0 {name=l_Minvn5_G sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 6480 30 0 0 {name=l_Minvn5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6480 0 0 0 {name=l_Minvn5_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6600 0 0 0 {name=Rref W=1 L=12.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6600 -30 0 0 {name=l_Rref_P sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 6580 0 0 0 {name=l_Rref_B sig_type=std_logic lab=VSS}
C {capa.sym} 6740 0 0 0 {name=cw_iswing m=1 value=3f}
C {lab_pin.sym} 6740 30 0 0 {name=l_cw_iswing_m sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6880 0 0 0 {name=Mndio W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6900 30 0 0 {name=l_Mndio_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6900 0 0 0 {name=l_Mndio_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7020 0 0 0 {name=Mrload W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7040 -30 0 0 {name=l_Mrload_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 7040 0 0 0 {name=l_Mrload_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/res_high_po.sym} 7160 0 0 0 {name=Rrload W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7160 -30 0 0 {name=l_Rrload_P sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 7140 0 0 0 {name=l_Rrload_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7300 0 0 0 {name=Mrin W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7280 0 0 0 {name=l_Mrin_G sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 7320 0 0 0 {name=l_Mrin_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7440 0 0 0 {name=Mrtail W=4.8 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7460 30 0 0 {name=l_Mrtail_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7460 0 0 0 {name=l_Mrtail_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7580 0 0 0 {name=Mfrep W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7600 -30 0 0 {name=l_Mfrep_D sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 7600 0 0 0 {name=l_Mfrep_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7720 0 0 0 {name=Mfref W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7740 -30 0 0 {name=l_Mfref_D sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 7740 0 0 0 {name=l_Mfref_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7860 0 0 0 {name=Msrep W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7880 30 0 0 {name=l_Msrep_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7880 0 0 0 {name=l_Msrep_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8000 0 0 0 {name=Msref W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8020 30 0 0 {name=l_Msref_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 0 0 0 {name=l_Msref_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8140 0 0 0 {name=Mot W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8160 30 0 0 {name=l_Mot_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8160 0 0 0 {name=l_Mot_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8280 0 0 0 {name=Moa W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8300 0 0 0 {name=l_Moa_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8420 0 0 0 {name=Mob W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8440 0 0 0 {name=l_Mob_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8560 0 0 0 {name=Mma W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8580 -30 0 0 {name=l_Mma_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 8580 0 0 0 {name=l_Mma_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 8700 0 0 0 {name=Mmb W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8720 -30 0 0 {name=l_Mmb_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 8720 0 0 0 {name=l_Mmb_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8840 0 0 0 {name=Ccomp model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 8840 30 0 0 {name=l_Ccomp_c1 sig_type=std_logic lab=VSS}
N 6900 -30 6900 -80 {}
N 6860 0 6860 -80 {}
N 7420 0 7420 -80 {}
N 7840 0 7840 -80 {}
N 7980 0 7980 -80 {}
N 1860 30 1860 80 {}
N 200 -80 200 80 {}
C {opin.sym} -520 -80 0 0 {name=p1 lab=bias}
N -520 -80 200 -80 {}
N 200 -80 6860 -80 {}
N 6860 -80 6900 -80 {}
N 6900 -80 7420 -80 {}
N 7420 -80 7840 -80 {}
N 7840 -80 7980 -80 {}
N 200 80 1860 80 {}
N 3360 0 3360 -100 {}
N 3680 -30 3680 -100 {}
N 3540 30 3540 100 {}
N 180 -100 180 100 {}
N 180 -100 3360 -100 {}
N 3360 -100 3680 -100 {}
N 180 100 3540 100 {}
N 3920 0 3920 -120 {}
N 4240 -30 4240 -120 {}
N 4100 30 4100 120 {}
N 160 -120 160 120 {}
N 160 -120 3920 -120 {}
N 3920 -120 4240 -120 {}
N 160 120 4100 120 {}
N 4480 0 4480 -140 {}
N 4800 -30 4800 -140 {}
N 4660 30 4660 140 {}
N 140 -140 140 140 {}
N 140 -140 4480 -140 {}
N 4480 -140 4800 -140 {}
N 140 140 4660 140 {}
N 5040 0 5040 -160 {}
N 5360 -30 5360 -160 {}
N 5220 30 5220 160 {}
N 120 -160 120 160 {}
N 120 -160 5040 -160 {}
N 5040 -160 5360 -160 {}
N 120 160 5220 160 {}
N 5600 0 5600 -180 {}
N 5920 -30 5920 -180 {}
N 5780 30 5780 180 {}
N 100 -180 100 180 {}
N 100 -180 5600 -180 {}
N 5600 -180 5920 -180 {}
N 100 180 5780 180 {}
N 6160 0 6160 -200 {}
N 6480 -30 6480 -200 {}
N 6340 30 6340 200 {}
N 80 -200 80 200 {}
N 80 -200 6160 -200 {}
N 6160 -200 6480 -200 {}
N 80 200 6340 200 {}
N 440 -30 440 -220 {}
N 1120 0 1120 -220 {}
N 300 30 300 220 {}
N 60 -220 60 220 {}
N 60 -220 440 -220 {}
N 440 -220 1120 -220 {}
N 60 220 300 220 {}
N 740 -30 740 -240 {}
N 700 0 700 -240 {}
N 840 0 840 -240 {}
N 8120 0 8120 -240 {}
C {iopin.sym} -440 -240 0 0 {name=p2 lab=ib}
N -440 -240 700 -240 {}
N 700 -240 740 -240 {}
N 740 -240 840 -240 {}
N 840 -240 8120 -240 {}
N 2280 -30 2280 -260 {}
N 3260 -30 3260 -260 {}
N 3820 -30 3820 -260 {}
N 4380 -30 4380 -260 {}
N 4940 -30 4940 -260 {}
N 5500 -30 5500 -260 {}
N 6060 -30 6060 -260 {}
N 6740 -30 6740 -260 {}
N 7700 0 7700 -260 {}
N 6600 30 6600 240 {}
N 40 -260 40 240 {}
C {opin.sym} -480 -260 0 0 {name=p3 lab=iswing}
N -480 -260 40 -260 {}
N 40 -260 2280 -260 {}
N 2280 -260 3260 -260 {}
N 3260 -260 3820 -260 {}
N 3820 -260 4380 -260 {}
N 4380 -260 4940 -260 {}
N 4940 -260 5500 -260 {}
N 5500 -260 6060 -260 {}
N 6060 -260 6740 -260 {}
N 6740 -260 7700 -260 {}
N 40 240 6600 240 {}
N 2140 -30 2140 -280 {}
N 2100 0 2100 -280 {}
N 2240 0 2240 -280 {}
N 2380 0 2380 -280 {}
N 2520 0 2520 -280 {}
N 2660 0 2660 -280 {}
N 2800 0 2800 -280 {}
N 2940 0 2940 -280 {}
N 3080 0 3080 -280 {}
N 1720 30 1720 260 {}
N 20 -280 20 260 {}
N 20 -280 2100 -280 {}
N 2100 -280 2140 -280 {}
N 2140 -280 2240 -280 {}
N 2240 -280 2380 -280 {}
N 2380 -280 2520 -280 {}
N 2520 -280 2660 -280 {}
N 2660 -280 2800 -280 {}
N 2800 -280 2940 -280 {}
N 2940 -280 3080 -280 {}
N 20 260 1720 260 {}
N 8300 -30 8300 -300 {}
N 8540 0 8540 -300 {}
N 8680 0 8680 -300 {}
N 8580 30 8580 280 {}
N 0 -300 0 280 {}
N 0 -300 8300 -300 {}
N 8300 -300 8540 -300 {}
N 8540 -300 8680 -300 {}
N 0 280 8580 280 {}
N 8160 -30 8160 -320 {}
N 8300 30 8300 300 {}
N 8440 30 8440 300 {}
N -20 -320 -20 300 {}
N -20 -320 8160 -320 {}
N -20 300 8300 300 {}
N 8300 300 8440 300 {}
N 8020 -30 8020 -340 {}
N 8400 0 8400 -340 {}
N 7740 30 7740 320 {}
N -40 -340 -40 320 {}
N -40 -340 8020 -340 {}
N 8020 -340 8400 -340 {}
N -40 320 7740 320 {}
N 7320 -30 7320 -360 {}
N 7560 0 7560 -360 {}
N 7040 30 7040 340 {}
N 7160 30 7160 340 {}
N -60 -360 -60 340 {}
N -60 -360 7320 -360 {}
N 7320 -360 7560 -360 {}
N -60 340 7040 340 {}
N 7040 340 7160 340 {}
N 7880 -30 7880 -380 {}
N 8260 0 8260 -380 {}
N 7600 30 7600 360 {}
N -80 -380 -80 360 {}
N -80 -380 7880 -380 {}
N 7880 -380 8260 -380 {}
N -80 360 7600 360 {}
N 7460 -30 7460 -400 {}
N 7320 30 7320 380 {}
N -100 -400 -100 380 {}
N -100 -400 7460 -400 {}
N -100 380 7320 380 {}
N 2420 -30 2420 -420 {}
N 3260 30 3260 400 {}
N 3400 30 3400 400 {}
N -120 -420 -120 400 {}
N -120 -420 2420 -420 {}
N -120 400 3260 400 {}
N 3260 400 3400 400 {}
N 2560 -30 2560 -440 {}
N 3820 30 3820 420 {}
N 3960 30 3960 420 {}
N -140 -440 -140 420 {}
N -140 -440 2560 -440 {}
N -140 420 3820 420 {}
N 3820 420 3960 420 {}
N 2700 -30 2700 -460 {}
N 4380 30 4380 440 {}
N 4520 30 4520 440 {}
N -160 -460 -160 440 {}
N -160 -460 2700 -460 {}
N -160 440 4380 440 {}
N 4380 440 4520 440 {}
N 2840 -30 2840 -480 {}
N 4940 30 4940 460 {}
N 5080 30 5080 460 {}
N -180 -480 -180 460 {}
N -180 -480 2840 -480 {}
N -180 460 4940 460 {}
N 4940 460 5080 460 {}
N 2980 -30 2980 -500 {}
N 5500 30 5500 480 {}
N 5640 30 5640 480 {}
N -200 -500 -200 480 {}
N -200 -500 2980 -500 {}
N -200 480 5500 480 {}
N 5500 480 5640 480 {}
N 3120 -30 3120 -520 {}
N 6060 30 6060 500 {}
N 6200 30 6200 500 {}
N -220 -520 -220 500 {}
N -220 -520 3120 -520 {}
N -220 500 6060 500 {}
N 6060 500 6200 500 {}
N 1160 -30 1160 -540 {}
N 1540 0 1540 -540 {}
N 1680 0 1680 -540 {}
N 1820 0 1820 -540 {}
N 1440 30 1440 520 {}
N 1980 30 1980 520 {}
N -240 -540 -240 520 {}
N -240 -540 1160 -540 {}
N 1160 -540 1540 -540 {}
N 1540 -540 1680 -540 {}
N 1680 -540 1820 -540 {}
N -240 520 1440 520 {}
N 1440 520 1980 520 {}
N 1020 -30 1020 -560 {}
N 1260 0 1260 -560 {}
N 1400 0 1400 -560 {}
N 1300 30 1300 540 {}
N -260 -560 -260 540 {}
N -260 -560 1020 -560 {}
N 1020 -560 1260 -560 {}
N 1260 -560 1400 -560 {}
N -260 540 1300 540 {}
N 580 -30 580 -580 {}
N 980 0 980 -580 {}
N 1580 30 1580 560 {}
N -280 -580 -280 560 {}
N -280 -580 580 -580 {}
N 580 -580 980 -580 {}
N -280 560 1580 560 {}
N 7000 0 7000 -600 {}
N 8440 -30 8440 -600 {}
N 8840 -30 8840 -600 {}
N 8720 30 8720 580 {}
N -300 -600 -300 580 {}
C {opin.sym} -560 -600 0 0 {name=p4 lab=vswing}
N -560 -600 -300 -600 {}
N -300 -600 7000 -600 {}
N 7000 -600 8440 -600 {}
N 8440 -600 8840 -600 {}
N -300 580 8720 580 {}
N 880 -30 880 -620 {}
N 1020 30 1020 600 {}
N 1160 30 1160 600 {}
N -320 -620 -320 600 {}
N -320 -620 880 -620 {}
N -320 600 1020 600 {}
N 1020 600 1160 600 {}
C {ipin.sym} -400 640 0 0 {name=p5 lab=code[5:0]}
C {iopin.sym} -600 640 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -640 640 0 0 {name=p7 lab=VSS}
T {Rtop, Rbot: half of VDDQ; ratio only} 300 680 0 0 0.25 0.25 {}
T {Rvr: the loads' poly, so the unit current is VDDQ/2 over it} 300 710 0 0 0.25 0.25 {}
T {Mib, Mvt: ib diode and the amplifier's tail} 300 740 0 0 0.25 0.25 {}
T {Mva, Mvb, Mvma, Mvmb: slow amplifier, long devices for low offset} 300 770 0 0 0.25 0.25 {}
T {Mvr, Mvunit, Mvbias: mirror of the reference current; bias diode takes half} 300 800 0 0 0.25 0.25 {}
T {Cvr: dominant pole of the reference loop} 300 830 0 0 0.25 0.25 {}
T {Mdio, Mbase: forty units make the reference; the base sets the code-0 swing} 300 860 0 0 0.25 0.25 {}
T {Mbit0, Mbit1, Mbit2, Mbit3, Mbit4, Mbit5: binary weights of one unit} 300 890 0 0 0.25 0.25 {}
T {Mon0, Moff0, Mon5, Moff5: steering and dump switches alike, each bit} 300 920 0 0 0.25 0.25 {}
T {Minvp0, Minvn0, Minvp5, Minvn5: minimum inverters for the dump switches} 300 950 0 0 0.25 0.25 {}
T {Rref: same poly and width as the loads} 300 980 0 0 0.25 0.25 {}
T {Mndio: bias diode of the fine and restore tails} 300 1010 0 0 0.25 0.25 {}
T {Mrload, Rrload, Mrin, Mrtail: one fine stage side, fully switched} 300 1040 0 0 0.25 0.25 {}
T {Mfrep, Mfref, Msrep, Msref: level shifters, so the amplifier's output reaches down to the code-0 gate voltage} 300 1070 0 0 0.25 0.25 {}
T {Mot, Moa, Mob, Mma, Mmb: replica amplifier} 300 1100 0 0 0.25 0.25 {}
T {Ccomp: dominant pole of the replica loop} 300 1130 0 0 0.25 0.25 {}
T {drawn by xschem/draw.tcl from xschem/src/tail_dac.tcl} 300 -700 0 0 0.25 0.25 {}
