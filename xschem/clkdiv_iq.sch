v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPnx W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l_MPnx_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 320 0 0 0 {name=l_MPnx_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MNnx W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 30 0 0 {name=l_MNnx_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l_MNnx_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=MPpx W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 -30 0 0 {name=l_MPpx_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 600 0 0 0 {name=l_MPpx_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNpx W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 0 {name=l_MNpx_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l_MNpx_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 0 0 {name=MPnt W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -30 0 0 {name=l_MPnt_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 880 0 0 0 {name=l_MPnt_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPnr W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MPnr_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1020 0 0 0 {name=l_MPnr_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=MNnt W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 0 0 0 {name=l_MNnt_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNnr W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 30 0 0 {name=l_MNnr_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l_MNnr_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=MNng W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 0 0 0 {name=l_MNng_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPng W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 0 0 0 {name=l_MPng_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNnz W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 30 0 0 {name=l_MNnz_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 0 0 0 {name=l_MNnz_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1840 0 0 0 {name=MPpt W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 -30 0 0 {name=l_MPpt_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1860 0 0 0 {name=l_MPpt_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1980 0 0 0 {name=MPpr W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 -30 0 0 {name=l_MPpr_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1960 0 0 0 {name=l_MPpr_G sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2000 0 0 0 {name=l_MPpr_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2120 0 0 0 {name=MNpt W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 0 0 0 {name=l_MNpt_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2260 0 0 0 {name=MNpr W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2240 0 0 0 {name=l_MNpr_G sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2280 30 0 0 {name=l_MNpr_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 0 0 0 {name=l_MNpr_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNpg W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2380 0 0 0 {name=l_MNpg_G sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2420 0 0 0 {name=l_MNpg_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2540 0 0 0 {name=MPpg W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 0 0 0 {name=l_MPpg_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 0 0 0 {name=l_MPpg_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2680 0 0 0 {name=MNpz W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2660 0 0 0 {name=l_MNpz_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 30 0 0 {name=l_MNpz_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 0 0 0 {name=l_MNpz_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2820 0 0 0 {name=MPr W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2840 -30 0 0 {name=l_MPr_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2840 0 0 0 {name=l_MPr_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2960 0 0 0 {name=MNr W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 30 0 0 {name=l_MNr_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 0 0 0 {name=l_MNr_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=MPma1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -30 0 0 {name=l_MPma1_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3120 0 0 0 {name=l_MPma1_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 3240 0 0 0 {name=MPma2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3260 0 0 0 {name=l_MPma2_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3380 0 0 0 {name=MNma2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3400 0 0 0 {name=l_MNma2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3520 0 0 0 {name=MNma1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3540 30 0 0 {name=l_MNma1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3540 0 0 0 {name=l_MNma1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3660 0 0 0 {name=MPmb1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3680 -30 0 0 {name=l_MPmb1_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3680 0 0 0 {name=l_MPmb1_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=MPmb2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3820 0 0 0 {name=l_MPmb2_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3940 0 0 0 {name=MNmb2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3960 0 0 0 {name=l_MNmb2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4080 0 0 0 {name=MNmb1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4100 30 0 0 {name=l_MNmb1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 0 0 0 {name=l_MNmb1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4220 0 0 0 {name=MPmc1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4240 -30 0 0 {name=l_MPmc1_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 4240 0 0 0 {name=l_MPmc1_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 4360 0 0 0 {name=MPmc2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4380 0 0 0 {name=l_MPmc2_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=MNmc2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 0 0 0 {name=l_MNmc2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4640 0 0 0 {name=MNmc1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4660 30 0 0 {name=l_MNmc1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4660 0 0 0 {name=l_MNmc1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4780 0 0 0 {name=MPmd1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4800 -30 0 0 {name=l_MPmd1_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 4800 0 0 0 {name=l_MPmd1_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 4920 0 0 0 {name=MPmd2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4940 0 0 0 {name=l_MPmd2_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 5060 0 0 0 {name=MNmd2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5080 0 0 0 {name=l_MNmd2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 0 0 0 {name=MNmd1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5220 30 0 0 {name=l_MNmd1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5220 0 0 0 {name=l_MNmd1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5340 0 0 0 {name=MPsa1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5360 -30 0 0 {name=l_MPsa1_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 5360 0 0 0 {name=l_MPsa1_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 5480 0 0 0 {name=MPsa2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5500 0 0 0 {name=l_MPsa2_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 5620 0 0 0 {name=MNsa2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5640 0 0 0 {name=l_MNsa2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5760 0 0 0 {name=MNsa1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5780 30 0 0 {name=l_MNsa1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 0 0 0 {name=l_MNsa1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5900 0 0 0 {name=MPsb1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5920 -30 0 0 {name=l_MPsb1_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 5920 0 0 0 {name=l_MPsb1_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 6040 0 0 0 {name=MPsb2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6060 0 0 0 {name=l_MPsb2_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 6180 0 0 0 {name=MNsb2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6200 0 0 0 {name=l_MNsb2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6320 0 0 0 {name=MNsb1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6340 30 0 0 {name=l_MNsb1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6340 0 0 0 {name=l_MNsb1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6460 0 0 0 {name=MPsc1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6480 -30 0 0 {name=l_MPsc1_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 6480 0 0 0 {name=l_MPsc1_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 6600 0 0 0 {name=MPsc2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6620 0 0 0 {name=l_MPsc2_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 6740 0 0 0 {name=MNsc2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6760 0 0 0 {name=l_MNsc2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6880 0 0 0 {name=MNsc1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6900 30 0 0 {name=l_MNsc1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6900 0 0 0 {name=l_MNsc1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7020 0 0 0 {name=MPsd1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7040 -30 0 0 {name=l_MPsd1_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 7040 0 0 0 {name=l_MPsd1_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 7160 0 0 0 {name=MPsd2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7180 0 0 0 {name=l_MPsd2_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 7300 0 0 0 {name=MNsd2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7320 0 0 0 {name=l_MNsd2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7440 0 0 0 {name=MNsd1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7460 30 0 0 {name=l_MNsd1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7460 0 0 0 {name=l_MNsd1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7580 0 0 0 {name=MNrmq W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7600 30 0 0 {name=l_MNrmq_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7600 0 0 0 {name=l_MNrmq_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7720 0 0 0 {name=MNrsq W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7740 30 0 0 {name=l_MNrsq_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7740 0 0 0 {name=l_MNrsq_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7860 0 0 0 {name=MPbi W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7880 -30 0 0 {name=l_MPbi_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 7880 0 0 0 {name=l_MPbi_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 8000 0 0 0 {name=MNbi W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8020 30 0 0 {name=l_MNbi_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 0 0 0 {name=l_MNbi_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8140 0 0 0 {name=MPbib W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8160 -30 0 0 {name=l_MPbib_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 8160 0 0 0 {name=l_MPbib_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 8280 0 0 0 {name=MNbib W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8300 30 0 0 {name=l_MNbib_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8300 0 0 0 {name=l_MNbib_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8420 0 0 0 {name=MPbq W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8440 -30 0 0 {name=l_MPbq_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 8440 0 0 0 {name=l_MPbq_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 8560 0 0 0 {name=MNbq W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8580 30 0 0 {name=l_MNbq_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8580 0 0 0 {name=l_MNbq_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8700 0 0 0 {name=MPbqb W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8720 -30 0 0 {name=l_MPbqb_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 8720 0 0 0 {name=l_MPbqb_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 8840 0 0 0 {name=MNbqb W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8860 30 0 0 {name=l_MNbqb_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8860 0 0 0 {name=l_MNbqb_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8980 0 0 0 {name=MPoi W=6.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9000 -30 0 0 {name=l_MPoi_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 9000 0 0 0 {name=l_MPoi_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 9120 0 0 0 {name=MNoi W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9140 30 0 0 {name=l_MNoi_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9140 0 0 0 {name=l_MNoi_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 9260 0 0 0 {name=MPoib W=6.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9280 -30 0 0 {name=l_MPoib_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 9280 0 0 0 {name=l_MPoib_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 9400 0 0 0 {name=MNoib W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9420 30 0 0 {name=l_MNoib_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9420 0 0 0 {name=l_MNoib_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 9540 0 0 0 {name=MPoq W=6.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9560 -30 0 0 {name=l_MPoq_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 9560 0 0 0 {name=l_MPoq_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 9680 0 0 0 {name=MNoq W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9700 30 0 0 {name=l_MNoq_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9700 0 0 0 {name=l_MNoq_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 9820 0 0 0 {name=MPoqb W=6.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9840 -30 0 0 {name=l_MPoqb_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 9840 0 0 0 {name=l_MPoqb_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 9960 0 0 0 {name=MNoqb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9980 30 0 0 {name=l_MNoqb_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9980 0 0 0 {name=l_MNoqb_B sig_type=std_logic lab=VSS}
C {capa.sym} 10100 0 0 0 {name=cw_nx m=1 value=1f}
C {lab_pin.sym} 10100 30 0 0 {name=l_cw_nx_m sig_type=std_logic lab=VSS}
C {capa.sym} 10240 0 0 0 {name=cw_px m=1 value=1f}
C {lab_pin.sym} 10240 30 0 0 {name=l_cw_px_m sig_type=std_logic lab=VSS}
C {capa.sym} 10380 0 0 0 {name=cw_nb m=1 value=2f}
C {lab_pin.sym} 10380 30 0 0 {name=l_cw_nb_m sig_type=std_logic lab=VSS}
C {capa.sym} 10520 0 0 0 {name=cw_nt m=1 value=2f}
C {lab_pin.sym} 10520 30 0 0 {name=l_cw_nt_m sig_type=std_logic lab=VSS}
C {capa.sym} 10660 0 0 0 {name=cw_pb m=1 value=2f}
C {lab_pin.sym} 10660 30 0 0 {name=l_cw_pb_m sig_type=std_logic lab=VSS}
C {capa.sym} 10800 0 0 0 {name=cw_pt m=1 value=2f}
C {lab_pin.sym} 10800 30 0 0 {name=l_cw_pt_m sig_type=std_logic lab=VSS}
C {capa.sym} 10940 0 0 0 {name=cw_mq m=1 value=2f}
C {lab_pin.sym} 10940 30 0 0 {name=l_cw_mq_m sig_type=std_logic lab=VSS}
C {capa.sym} 11080 0 0 0 {name=cw_mqb m=1 value=2f}
C {lab_pin.sym} 11080 30 0 0 {name=l_cw_mqb_m sig_type=std_logic lab=VSS}
C {capa.sym} 11220 0 0 0 {name=cw_sq m=1 value=2f}
C {lab_pin.sym} 11220 30 0 0 {name=l_cw_sq_m sig_type=std_logic lab=VSS}
C {capa.sym} 11360 0 0 0 {name=cw_sqb m=1 value=2f}
C {lab_pin.sym} 11360 30 0 0 {name=l_cw_sqb_m sig_type=std_logic lab=VSS}
C {capa.sym} 11500 0 0 0 {name=cw_bi m=1 value=1f}
C {lab_pin.sym} 11500 30 0 0 {name=l_cw_bi_m sig_type=std_logic lab=VSS}
C {capa.sym} 11640 0 0 0 {name=cw_bib m=1 value=1f}
C {lab_pin.sym} 11640 30 0 0 {name=l_cw_bib_m sig_type=std_logic lab=VSS}
C {capa.sym} 11780 0 0 0 {name=cw_bq m=1 value=1f}
C {lab_pin.sym} 11780 30 0 0 {name=l_cw_bq_m sig_type=std_logic lab=VSS}
C {capa.sym} 11920 0 0 0 {name=cw_bqb m=1 value=1f}
C {lab_pin.sym} 11920 30 0 0 {name=l_cw_bqb_m sig_type=std_logic lab=VSS}
C {capa.sym} 12060 0 0 0 {name=cw_i m=1 value=10f}
C {lab_pin.sym} 12060 30 0 0 {name=l_cw_i_m sig_type=std_logic lab=VSS}
C {capa.sym} 12200 0 0 0 {name=cw_ib m=1 value=10f}
C {lab_pin.sym} 12200 30 0 0 {name=l_cw_ib_m sig_type=std_logic lab=VSS}
C {capa.sym} 12340 0 0 0 {name=cw_q m=1 value=10f}
C {lab_pin.sym} 12340 30 0 0 {name=l_cw_q_m sig_type=std_logic lab=VSS}
C {capa.sym} 12480 0 0 0 {name=cw_qb m=1 value=10f}
C {lab_pin.sym} 12480 30 0 0 {name=l_cw_qb_m sig_type=std_logic lab=VSS}
N 8020 -30 8020 -80 {}
N 8960 0 8960 -80 {}
N 9100 0 9100 -80 {}
N 11500 -30 11500 -80 {}
N 7880 30 7880 80 {}
N 200 -80 200 80 {}
N 200 -80 8020 -80 {}
N 8020 -80 8960 -80 {}
N 8960 -80 9100 -80 {}
N 9100 -80 11500 -80 {}
N 200 80 7880 80 {}
N 8300 -30 8300 -100 {}
N 9240 0 9240 -100 {}
N 9380 0 9380 -100 {}
N 11640 -30 11640 -100 {}
N 8160 30 8160 100 {}
N 180 -100 180 100 {}
N 180 -100 8300 -100 {}
N 8300 -100 9240 -100 {}
N 9240 -100 9380 -100 {}
N 9380 -100 11640 -100 {}
N 180 100 8160 100 {}
N 8580 -30 8580 -120 {}
N 9520 0 9520 -120 {}
N 9660 0 9660 -120 {}
N 11780 -30 11780 -120 {}
N 8440 30 8440 120 {}
N 160 -120 160 120 {}
N 160 -120 8580 -120 {}
N 8580 -120 9520 -120 {}
N 9520 -120 9660 -120 {}
N 9660 -120 11780 -120 {}
N 160 120 8440 120 {}
N 8860 -30 8860 -140 {}
N 9800 0 9800 -140 {}
N 9940 0 9940 -140 {}
N 11920 -30 11920 -140 {}
N 8720 30 8720 140 {}
N 140 -140 140 140 {}
N 140 -140 8860 -140 {}
N 8860 -140 9800 -140 {}
N 9800 -140 9940 -140 {}
N 9940 -140 11920 -140 {}
N 140 140 8720 140 {}
N 280 0 280 -160 {}
N 420 0 420 -160 {}
C {ipin.sym} -640 -160 0 0 {name=p1 lab=ck2g_n}
N -640 -160 280 -160 {}
N 280 -160 420 -160 {}
N 560 0 560 -180 {}
N 700 0 700 -180 {}
C {ipin.sym} -600 -180 0 0 {name=p2 lab=ck2g_p}
N -600 -180 560 -180 {}
N 560 -180 700 -180 {}
N 9140 -30 9140 -200 {}
N 12060 -30 12060 -200 {}
N 9000 30 9000 160 {}
N 120 -200 120 160 {}
C {opin.sym} -720 -200 0 0 {name=p3 lab=i}
N -720 -200 120 -200 {}
N 120 -200 9140 -200 {}
N 9140 -200 12060 -200 {}
N 120 160 9000 160 {}
N 9420 -30 9420 -220 {}
N 12200 -30 12200 -220 {}
N 9280 30 9280 180 {}
N 100 -220 100 180 {}
C {opin.sym} -760 -220 0 0 {name=p4 lab=ib}
N -760 -220 100 -220 {}
N 100 -220 9420 -220 {}
N 9420 -220 12200 -220 {}
N 100 180 9280 180 {}
N 3960 -30 3960 -240 {}
N 4200 0 4200 -240 {}
N 4620 0 4620 -240 {}
N 5080 -30 5080 -240 {}
N 5320 0 5320 -240 {}
N 5740 0 5740 -240 {}
N 7600 -30 7600 -240 {}
N 7840 0 7840 -240 {}
N 7980 0 7980 -240 {}
N 10940 -30 10940 -240 {}
N 3820 30 3820 200 {}
N 4940 30 4940 200 {}
N 80 -240 80 200 {}
N 80 -240 3960 -240 {}
N 3960 -240 4200 -240 {}
N 4200 -240 4620 -240 {}
N 4620 -240 5080 -240 {}
N 5080 -240 5320 -240 {}
N 5320 -240 5740 -240 {}
N 5740 -240 7600 -240 {}
N 7600 -240 7840 -240 {}
N 7840 -240 7980 -240 {}
N 7980 -240 10940 -240 {}
N 80 200 3820 200 {}
N 3820 200 4940 200 {}
N 3400 -30 3400 -260 {}
N 4520 -30 4520 -260 {}
N 4760 0 4760 -260 {}
N 5180 0 5180 -260 {}
N 5880 0 5880 -260 {}
N 6300 0 6300 -260 {}
N 8120 0 8120 -260 {}
N 8260 0 8260 -260 {}
N 11080 -30 11080 -260 {}
N 3260 30 3260 220 {}
N 4380 30 4380 220 {}
N 60 -260 60 220 {}
N 60 -260 3400 -260 {}
N 3400 -260 4520 -260 {}
N 4520 -260 4760 -260 {}
N 4760 -260 5180 -260 {}
N 5180 -260 5880 -260 {}
N 5880 -260 6300 -260 {}
N 6300 -260 8120 -260 {}
N 8120 -260 8260 -260 {}
N 8260 -260 11080 -260 {}
N 60 220 3260 220 {}
N 3260 220 4380 220 {}
N 1720 -30 1720 -280 {}
N 3360 0 3360 -280 {}
N 3920 0 3920 -280 {}
N 4340 0 4340 -280 {}
N 4900 0 4900 -280 {}
N 10380 -30 10380 -280 {}
N 1440 30 1440 240 {}
N 1580 30 1580 240 {}
N 40 -280 40 240 {}
N 40 -280 1720 -280 {}
N 1720 -280 3360 -280 {}
N 3360 -280 3920 -280 {}
N 3920 -280 4340 -280 {}
N 4340 -280 4900 -280 {}
N 4900 -280 10380 -280 {}
N 40 240 1440 240 {}
N 1440 240 1580 240 {}
N 3540 -30 3540 -300 {}
N 3400 30 3400 260 {}
N 20 -300 20 260 {}
N 20 -300 3540 -300 {}
N 20 260 3400 260 {}
N 4100 -30 4100 -320 {}
N 3960 30 3960 280 {}
N 0 -320 0 280 {}
N 0 -320 4100 -320 {}
N 0 280 3960 280 {}
N 4660 -30 4660 -340 {}
N 4520 30 4520 300 {}
N -20 -340 -20 300 {}
N -20 -340 4660 -340 {}
N -20 300 4520 300 {}
N 5220 -30 5220 -360 {}
N 5080 30 5080 320 {}
N -40 -360 -40 320 {}
N -40 -360 5220 -360 {}
N -40 320 5080 320 {}
N 1300 -30 1300 -380 {}
N 1160 30 1160 340 {}
N -60 -380 -60 340 {}
N -60 -380 1300 -380 {}
N -60 340 1160 340 {}
N 5780 -30 5780 -400 {}
N 5640 30 5640 360 {}
N -80 -400 -80 360 {}
N -80 -400 5780 -400 {}
N -80 360 5640 360 {}
N 6340 -30 6340 -420 {}
N 6200 30 6200 380 {}
N -100 -420 -100 380 {}
N -100 -420 6340 -420 {}
N -100 380 6200 380 {}
N 6900 -30 6900 -440 {}
N 6760 30 6760 400 {}
N -120 -440 -120 400 {}
N -120 -440 6900 -440 {}
N -120 400 6760 400 {}
N 7460 -30 7460 -460 {}
N 7320 30 7320 420 {}
N -140 -460 -140 420 {}
N -140 -460 7460 -460 {}
N -140 420 7320 420 {}
N 1160 -30 1160 -480 {}
N 3220 0 3220 -480 {}
N 3780 0 3780 -480 {}
N 4480 0 4480 -480 {}
N 5040 0 5040 -480 {}
N 10520 -30 10520 -480 {}
N 880 30 880 440 {}
N 1020 30 1020 440 {}
N -160 -480 -160 440 {}
N -160 -480 1160 -480 {}
N 1160 -480 3220 -480 {}
N 3220 -480 3780 -480 {}
N 3780 -480 4480 -480 {}
N 4480 -480 5040 -480 {}
N 5040 -480 10520 -480 {}
N -160 440 880 440 {}
N 880 440 1020 440 {}
N 460 -30 460 -500 {}
N 840 0 840 -500 {}
N 1120 0 1120 -500 {}
N 1440 -30 1440 -500 {}
N 1580 -30 1580 -500 {}
N 10100 -30 10100 -500 {}
N 320 30 320 460 {}
N -180 -500 -180 460 {}
N -180 -500 460 -500 {}
N 460 -500 840 -500 {}
N 840 -500 1120 -500 {}
N 1120 -500 1440 -500 {}
N 1440 -500 1580 -500 {}
N 1580 -500 10100 -500 {}
N -180 460 320 460 {}
N 2700 -30 2700 -520 {}
N 5600 0 5600 -520 {}
N 6160 0 6160 -520 {}
N 6580 0 6580 -520 {}
N 7140 0 7140 -520 {}
N 10660 -30 10660 -520 {}
N 2420 30 2420 480 {}
N 2560 30 2560 480 {}
N -200 -520 -200 480 {}
N -200 -520 2700 -520 {}
N 2700 -520 5600 -520 {}
N 5600 -520 6160 -520 {}
N 6160 -520 6580 -520 {}
N 6580 -520 7140 -520 {}
N 7140 -520 10660 -520 {}
N -200 480 2420 480 {}
N 2420 480 2560 480 {}
N 3260 -30 3260 -540 {}
N 3120 30 3120 500 {}
N -220 -540 -220 500 {}
N -220 -540 3260 -540 {}
N -220 500 3120 500 {}
N 3820 -30 3820 -560 {}
N 3680 30 3680 520 {}
N -240 -560 -240 520 {}
N -240 -560 3820 -560 {}
N -240 520 3680 520 {}
N 4380 -30 4380 -580 {}
N 4240 30 4240 540 {}
N -260 -580 -260 540 {}
N -260 -580 4380 -580 {}
N -260 540 4240 540 {}
N 4940 -30 4940 -600 {}
N 4800 30 4800 560 {}
N -280 -600 -280 560 {}
N -280 -600 4940 -600 {}
N -280 560 4800 560 {}
N 2280 -30 2280 -620 {}
N 2140 30 2140 580 {}
N -300 -620 -300 580 {}
N -300 -620 2280 -620 {}
N -300 580 2140 580 {}
N 5500 -30 5500 -640 {}
N 5360 30 5360 600 {}
N -320 -640 -320 600 {}
N -320 -640 5500 -640 {}
N -320 600 5360 600 {}
N 6060 -30 6060 -660 {}
N 5920 30 5920 620 {}
N -340 -660 -340 620 {}
N -340 -660 6060 -660 {}
N -340 620 5920 620 {}
N 6620 -30 6620 -680 {}
N 6480 30 6480 640 {}
N -360 -680 -360 640 {}
N -360 -680 6620 -680 {}
N -360 640 6480 640 {}
N 7180 -30 7180 -700 {}
N 7040 30 7040 660 {}
N -380 -700 -380 660 {}
N -380 -700 7180 -700 {}
N -380 660 7040 660 {}
N 2140 -30 2140 -720 {}
N 5460 0 5460 -720 {}
N 6020 0 6020 -720 {}
N 6720 0 6720 -720 {}
N 7280 0 7280 -720 {}
N 10800 -30 10800 -720 {}
N 1860 30 1860 680 {}
N 2000 30 2000 680 {}
N -400 -720 -400 680 {}
N -400 -720 2140 -720 {}
N 2140 -720 5460 -720 {}
N 5460 -720 6020 -720 {}
N 6020 -720 6720 -720 {}
N 6720 -720 7280 -720 {}
N 7280 -720 10800 -720 {}
N -400 680 1860 680 {}
N 1860 680 2000 680 {}
N 740 -30 740 -740 {}
N 1820 0 1820 -740 {}
N 2100 0 2100 -740 {}
N 2420 -30 2420 -740 {}
N 2560 -30 2560 -740 {}
N 10240 -30 10240 -740 {}
N 600 30 600 700 {}
N -420 -740 -420 700 {}
N -420 -740 740 -740 {}
N 740 -740 1820 -740 {}
N 1820 -740 2100 -740 {}
N 2100 -740 2420 -740 {}
N 2420 -740 2560 -740 {}
N 2560 -740 10240 -740 {}
N -420 700 600 700 {}
N 9700 -30 9700 -760 {}
N 12340 -30 12340 -760 {}
N 9560 30 9560 720 {}
N -440 -760 -440 720 {}
C {opin.sym} -800 -760 0 0 {name=p5 lab=q}
N -800 -760 -440 -760 {}
N -440 -760 9700 -760 {}
N 9700 -760 12340 -760 {}
N -440 720 9560 720 {}
N 9980 -30 9980 -780 {}
N 12480 -30 12480 -780 {}
N 9840 30 9840 740 {}
N -460 -780 -460 740 {}
C {opin.sym} -840 -780 0 0 {name=p6 lab=qb}
N -840 -780 -460 -780 {}
N -460 -780 9980 -780 {}
N 9980 -780 12480 -780 {}
N -460 740 9840 740 {}
N 1540 0 1540 -800 {}
N 1680 0 1680 -800 {}
N 2980 -30 2980 -800 {}
N 7560 0 7560 -800 {}
N 7700 0 7700 -800 {}
N 2840 30 2840 760 {}
N -480 -800 -480 760 {}
N -480 -800 1540 -800 {}
N 1540 -800 1680 -800 {}
N 1680 -800 2980 -800 {}
N 2980 -800 7560 -800 {}
N 7560 -800 7700 -800 {}
N -480 760 2840 760 {}
N 980 0 980 -820 {}
N 1260 0 1260 -820 {}
N 1400 0 1400 -820 {}
N 2800 0 2800 -820 {}
N 2940 0 2940 -820 {}
C {ipin.sym} -680 -820 0 0 {name=p7 lab=rst_n}
N -680 -820 980 -820 {}
N 980 -820 1260 -820 {}
N 1260 -820 1400 -820 {}
N 1400 -820 2800 -820 {}
N 2800 -820 2940 -820 {}
N 3640 0 3640 -840 {}
N 4060 0 4060 -840 {}
N 6200 -30 6200 -840 {}
N 6440 0 6440 -840 {}
N 6860 0 6860 -840 {}
N 7320 -30 7320 -840 {}
N 7740 -30 7740 -840 {}
N 8400 0 8400 -840 {}
N 8540 0 8540 -840 {}
N 11220 -30 11220 -840 {}
N 6060 30 6060 780 {}
N 7180 30 7180 780 {}
N -500 -840 -500 780 {}
N -500 -840 3640 -840 {}
N 3640 -840 4060 -840 {}
N 4060 -840 6200 -840 {}
N 6200 -840 6440 -840 {}
N 6440 -840 6860 -840 {}
N 6860 -840 7320 -840 {}
N 7320 -840 7740 -840 {}
N 7740 -840 8400 -840 {}
N 8400 -840 8540 -840 {}
N 8540 -840 11220 -840 {}
N -500 780 6060 780 {}
N 6060 780 7180 780 {}
N 3080 0 3080 -860 {}
N 3500 0 3500 -860 {}
N 5640 -30 5640 -860 {}
N 6760 -30 6760 -860 {}
N 7000 0 7000 -860 {}
N 7420 0 7420 -860 {}
N 8680 0 8680 -860 {}
N 8820 0 8820 -860 {}
N 11360 -30 11360 -860 {}
N 5500 30 5500 800 {}
N 6620 30 6620 800 {}
N -520 -860 -520 800 {}
N -520 -860 3080 -860 {}
N 3080 -860 3500 -860 {}
N 3500 -860 5640 -860 {}
N 5640 -860 6760 -860 {}
N 6760 -860 7000 -860 {}
N 7000 -860 7420 -860 {}
N 7420 -860 8680 -860 {}
N 8680 -860 8820 -860 {}
N 8820 -860 11360 -860 {}
N -520 800 5500 800 {}
N 5500 800 6620 800 {}
C {iopin.sym} -880 840 0 0 {name=p8 lab=VDDQ}
C {iopin.sym} -920 840 0 0 {name=p9 lab=VSS}
T {MPnx, MNnx, MPpx, MNpx: the only load on each 2 ghz rail, 6 um of gate} 300 880 0 0 0.25 0.25 {}
T {MPnt, MPnr, MNnt, MNnr: nand that holds the master shut in reset, so no device fights it} 300 910 0 0 0.25 0.25 {}
T {MNng, MPng, MNnz: pass gate about as slow as the nand, so pull-ups and pull-downs open together and i keeps 50 % duty} 300 940 0 0 0.25 0.25 {}
T {MPpt, MPpr, MNpt, MNpr, MNpg, MPpg, MNpz: twin of the master's chain with its reset input off, for even i and q} 300 970 0 0 0.25 0.25 {}
T {MPr, MNr: static reset, drives 7 um} 300 1000 0 0 0.25 0.25 {}
T {MPma1, MPma2, MPmb1, MPmb2, MPsa1, MPsa2, MPsb1, MPsb2: stacked, 2.7x nmos for even edges} 300 1030 0 0 0.25 0.25 {}
T {MNma1, MNma2, MNmb1, MNmb2, MNsa1, MNsa2, MNsb1, MNsb2: stacked pull-down, settles within the 250 ps window at ss} 300 1060 0 0 0.25 0.25 {}
T {MPmc1, MPmc2, MNmc1, MNmc2, MPmd1, MPmd2, MNmd1, MNmd2, MPsc1, MPsc2, MNsc1, MNsc2, MPsd1, MPsd2, MNsd1, MNsd2: keepers, clocked opposite their latch so they never fight it} 300 1090 0 0 0.25 0.25 {}
T {MNrmq, MNrsq: the master's keeper and the slave then settle the rest, so reset needs no pull-up} 300 1120 0 0 0.25 0.25 {}
T {MPbi, MNbi, MPbib, MNbib, MPbq, MNbq, MPbqb, MNbqb: small first stage, keeps the latch nodes light} 300 1150 0 0 0.25 0.25 {}
T {MPoi, MNoi, MPoib, MNoib, MPoq, MNoq, MPoqb, MNoqb: 3.25x nmos, drive about 35 ff of ser8 and strobe_ser} 300 1180 0 0 0.25 0.25 {}
T {cw_nx, cw_px, cw_nb, cw_nt, cw_pb, cw_pt, cw_mq, cw_mqb, cw_sq, cw_sqb, cw_bi, cw_bib, cw_bq, cw_bqb: estimated wire on each internal net} 300 1210 0 0 0.25 0.25 {}
T {cw_i, cw_ib, cw_q, cw_qb: estimated wire to ser8 and strobe_ser} 300 1240 0 0 0.25 0.25 {}
T {drawn by xschem/draw.tcl from xschem/src/clkdiv_iq.tcl} 300 -940 0 0 0.25 0.25 {}
