v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Ms0bp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l_Ms0bp_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 280 0 0 0 {name=l_Ms0bp_G sig_type=std_logic lab=s[0]}
C {lab_pin.sym} 320 0 0 0 {name=l_Ms0bp_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=Ms0bn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 0 0 0 {name=l_Ms0bn_G sig_type=std_logic lab=s[0]}
C {lab_pin.sym} 460 30 0 0 {name=l_Ms0bn_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l_Ms0bn_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 0 0 0 {name=Ms1bp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 -30 0 0 {name=l_Ms1bp_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 560 0 0 0 {name=l_Ms1bp_G sig_type=std_logic lab=s[1]}
C {lab_pin.sym} 600 0 0 0 {name=l_Ms1bp_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Ms1bn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 0 0 0 {name=l_Ms1bn_G sig_type=std_logic lab=s[1]}
C {lab_pin.sym} 740 30 0 0 {name=l_Ms1bn_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l_Ms1bn_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 0 0 {name=Md0pa W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -30 0 0 {name=l_Md0pa_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 840 0 0 0 {name=l_Md0pa_G sig_type=std_logic lab=s[1]}
C {lab_pin.sym} 880 0 0 0 {name=l_Md0pa_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Md0pb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 0 0 0 {name=l_Md0pb_G sig_type=std_logic lab=s[0]}
C {lab_pin.sym} 1020 0 0 0 {name=l_Md0pb_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=Md0na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 0 0 0 {name=l_Md0na_G sig_type=std_logic lab=s[1]}
C {lab_pin.sym} 1160 30 0 0 {name=l_Md0na_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 0 0 0 {name=l_Md0na_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Md0nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 0 0 0 {name=l_Md0nb_G sig_type=std_logic lab=s[0]}
C {lab_pin.sym} 1300 30 0 0 {name=l_Md0nb_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l_Md0nb_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 0 0 0 {name=Me0p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 -30 0 0 {name=l_Me0p_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1440 0 0 0 {name=l_Me0p_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=Me0n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 30 0 0 {name=l_Me0n_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l_Me0n_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=Md1pa W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 0 {name=l_Md1pa_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 1680 0 0 0 {name=l_Md1pa_G sig_type=std_logic lab=s[1]}
C {lab_pin.sym} 1720 0 0 0 {name=l_Md1pa_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 1840 0 0 0 {name=Md1pb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 0 0 0 {name=l_Md1pb_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 1980 0 0 0 {name=Md1na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 0 0 0 {name=l_Md1na_G sig_type=std_logic lab=s[1]}
C {lab_pin.sym} 2000 30 0 0 {name=l_Md1na_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 0 0 0 {name=l_Md1na_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 0 0 0 {name=Md1nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 30 0 0 {name=l_Md1nb_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 0 0 0 {name=l_Md1nb_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2260 0 0 0 {name=Me1p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 -30 0 0 {name=l_Me1p_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2280 0 0 0 {name=l_Me1p_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Me1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 30 0 0 {name=l_Me1n_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l_Me1n_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2540 0 0 0 {name=Md2pa W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2560 -30 0 0 {name=l_Md2pa_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 2560 0 0 0 {name=l_Md2pa_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 2680 0 0 0 {name=Md2pb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2660 0 0 0 {name=l_Md2pb_G sig_type=std_logic lab=s[0]}
C {lab_pin.sym} 2700 0 0 0 {name=l_Md2pb_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 2820 0 0 0 {name=Md2na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2840 30 0 0 {name=l_Md2na_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 0 0 0 {name=l_Md2na_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2960 0 0 0 {name=Md2nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 0 0 0 {name=l_Md2nb_G sig_type=std_logic lab=s[0]}
C {lab_pin.sym} 2980 30 0 0 {name=l_Md2nb_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 0 0 0 {name=l_Md2nb_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=Me2p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -30 0 0 {name=l_Me2p_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3120 0 0 0 {name=l_Me2p_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3240 0 0 0 {name=Me2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3260 30 0 0 {name=l_Me2n_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 0 0 0 {name=l_Me2n_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3380 0 0 0 {name=Md3pa W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3400 -30 0 0 {name=l_Md3pa_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3400 0 0 0 {name=l_Md3pa_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 3520 0 0 0 {name=Md3pb W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3540 0 0 0 {name=l_Md3pb_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 3660 0 0 0 {name=Md3na W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3680 30 0 0 {name=l_Md3na_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 0 0 0 {name=l_Md3na_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=Md3nb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3820 30 0 0 {name=l_Md3nb_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 0 0 0 {name=l_Md3nb_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3940 0 0 0 {name=Me3p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3960 -30 0 0 {name=l_Me3p_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 3960 0 0 0 {name=l_Me3p_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 4080 0 0 0 {name=Me3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4100 30 0 0 {name=l_Me3n_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 0 0 0 {name=l_Me3n_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4220 0 0 0 {name=Mb0p W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4240 -30 0 0 {name=l_Mb0p_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 4200 0 0 0 {name=l_Mb0p_G sig_type=std_logic lab=a[0]}
C {lab_pin.sym} 4240 0 0 0 {name=l_Mb0p_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 4360 0 0 0 {name=Mb0n W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4340 0 0 0 {name=l_Mb0n_G sig_type=std_logic lab=a[0]}
C {lab_pin.sym} 4380 30 0 0 {name=l_Mb0n_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4380 0 0 0 {name=l_Mb0n_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=Mt0pa W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4520 -30 0 0 {name=l_Mt0pa_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 4520 0 0 0 {name=l_Mt0pa_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 4640 0 0 0 {name=Mt0pe W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4660 0 0 0 {name=l_Mt0pe_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 4780 0 0 0 {name=Mt0ne W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4800 0 0 0 {name=l_Mt0ne_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4920 0 0 0 {name=Mt0na W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4940 30 0 0 {name=l_Mt0na_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4940 0 0 0 {name=l_Mt0na_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5060 0 0 0 {name=Mb1p W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5080 -30 0 0 {name=l_Mb1p_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 5040 0 0 0 {name=l_Mb1p_G sig_type=std_logic lab=a[1]}
C {lab_pin.sym} 5080 0 0 0 {name=l_Mb1p_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 5200 0 0 0 {name=Mb1n W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5180 0 0 0 {name=l_Mb1n_G sig_type=std_logic lab=a[1]}
C {lab_pin.sym} 5220 30 0 0 {name=l_Mb1n_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5220 0 0 0 {name=l_Mb1n_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5340 0 0 0 {name=Mt1pa W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5360 -30 0 0 {name=l_Mt1pa_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 5360 0 0 0 {name=l_Mt1pa_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 5480 0 0 0 {name=Mt1pe W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5500 0 0 0 {name=l_Mt1pe_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 5620 0 0 0 {name=Mt1ne W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5640 0 0 0 {name=l_Mt1ne_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5760 0 0 0 {name=Mt1na W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5780 30 0 0 {name=l_Mt1na_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 0 0 0 {name=l_Mt1na_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5900 0 0 0 {name=Mb2p W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5920 -30 0 0 {name=l_Mb2p_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 5880 0 0 0 {name=l_Mb2p_G sig_type=std_logic lab=a[2]}
C {lab_pin.sym} 5920 0 0 0 {name=l_Mb2p_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 6040 0 0 0 {name=Mb2n W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6020 0 0 0 {name=l_Mb2n_G sig_type=std_logic lab=a[2]}
C {lab_pin.sym} 6060 30 0 0 {name=l_Mb2n_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6060 0 0 0 {name=l_Mb2n_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6180 0 0 0 {name=Mt2pa W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6200 -30 0 0 {name=l_Mt2pa_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 6200 0 0 0 {name=l_Mt2pa_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 6320 0 0 0 {name=Mt2pe W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6340 0 0 0 {name=l_Mt2pe_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 6460 0 0 0 {name=Mt2ne W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6480 0 0 0 {name=l_Mt2ne_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6600 0 0 0 {name=Mt2na W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6620 30 0 0 {name=l_Mt2na_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6620 0 0 0 {name=l_Mt2na_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6740 0 0 0 {name=Mb3p W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6760 -30 0 0 {name=l_Mb3p_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 6720 0 0 0 {name=l_Mb3p_G sig_type=std_logic lab=a[3]}
C {lab_pin.sym} 6760 0 0 0 {name=l_Mb3p_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 6880 0 0 0 {name=Mb3n W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6860 0 0 0 {name=l_Mb3n_G sig_type=std_logic lab=a[3]}
C {lab_pin.sym} 6900 30 0 0 {name=l_Mb3n_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6900 0 0 0 {name=l_Mb3n_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7020 0 0 0 {name=Mt3pa W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7040 -30 0 0 {name=l_Mt3pa_S sig_type=std_logic lab=VDDQ}
C {lab_pin.sym} 7040 0 0 0 {name=l_Mt3pa_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/pfet_01v8.sym} 7160 0 0 0 {name=Mt3pe W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7180 0 0 0 {name=l_Mt3pe_B sig_type=std_logic lab=VDDQ}
C {sky130_fd_pr/nfet_01v8.sym} 7300 0 0 0 {name=Mt3ne W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7320 0 0 0 {name=l_Mt3ne_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7440 0 0 0 {name=Mt3na W=1.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7460 30 0 0 {name=l_Mt3na_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7460 0 0 0 {name=l_Mt3na_B sig_type=std_logic lab=VSS}
C {capa.sym} 7580 0 0 0 {name=cw_y m=1 value=4f}
C {lab_pin.sym} 7580 30 0 0 {name=l_cw_y_m sig_type=std_logic lab=VSS}
C {capa.sym} 7720 0 0 0 {name=cw_en0 m=1 value=1f}
C {lab_pin.sym} 7720 30 0 0 {name=l_cw_en0_m sig_type=std_logic lab=VSS}
C {capa.sym} 7860 0 0 0 {name=cw_en1 m=1 value=1f}
C {lab_pin.sym} 7860 30 0 0 {name=l_cw_en1_m sig_type=std_logic lab=VSS}
C {capa.sym} 8000 0 0 0 {name=cw_en2 m=1 value=1f}
C {lab_pin.sym} 8000 30 0 0 {name=l_cw_en2_m sig_type=std_logic lab=VSS}
C {capa.sym} 8140 0 0 0 {name=cw_en3 m=1 value=1f}
C {lab_pin.sym} 8140 30 0 0 {name=l_cw_en3_m sig_type=std_logic lab=VSS}
N 4380 -30 4380 -80 {}
N 4480 0 4480 -80 {}
N 4900 0 4900 -80 {}
N 4240 30 4240 80 {}
N 200 -80 200 80 {}
N 200 -80 4380 -80 {}
N 4380 -80 4480 -80 {}
N 4480 -80 4900 -80 {}
N 200 80 4240 80 {}
N 5220 -30 5220 -100 {}
N 5320 0 5320 -100 {}
N 5740 0 5740 -100 {}
N 5080 30 5080 100 {}
N 180 -100 180 100 {}
N 180 -100 5220 -100 {}
N 5220 -100 5320 -100 {}
N 5320 -100 5740 -100 {}
N 180 100 5080 100 {}
N 6060 -30 6060 -120 {}
N 6160 0 6160 -120 {}
N 6580 0 6580 -120 {}
N 5920 30 5920 120 {}
N 160 -120 160 120 {}
N 160 -120 6060 -120 {}
N 6060 -120 6160 -120 {}
N 6160 -120 6580 -120 {}
N 160 120 5920 120 {}
N 6900 -30 6900 -140 {}
N 7000 0 7000 -140 {}
N 7420 0 7420 -140 {}
N 6760 30 6760 140 {}
N 140 -140 140 140 {}
N 140 -140 6900 -140 {}
N 6900 -140 7000 -140 {}
N 7000 -140 7420 -140 {}
N 140 140 6760 140 {}
N 1020 -30 1020 -160 {}
N 880 30 880 160 {}
N 120 -160 120 160 {}
N 120 -160 1020 -160 {}
N 120 160 880 160 {}
N 1860 -30 1860 -180 {}
N 1720 30 1720 180 {}
N 100 -180 100 180 {}
N 100 -180 1860 -180 {}
N 100 180 1720 180 {}
N 2700 -30 2700 -200 {}
N 2560 30 2560 200 {}
N 80 -200 80 200 {}
N 80 -200 2700 -200 {}
N 80 200 2560 200 {}
N 3540 -30 3540 -220 {}
N 3400 30 3400 220 {}
N 60 -220 60 220 {}
N 60 -220 3540 -220 {}
N 60 220 3400 220 {}
N 1160 -30 1160 -240 {}
N 1300 -30 1300 -240 {}
N 1400 0 1400 -240 {}
N 1540 0 1540 -240 {}
N 4760 0 4760 -240 {}
N 7720 -30 7720 -240 {}
N 1020 30 1020 240 {}
N 40 -240 40 240 {}
N 40 -240 1160 -240 {}
N 1160 -240 1300 -240 {}
N 1300 -240 1400 -240 {}
N 1400 -240 1540 -240 {}
N 1540 -240 4760 -240 {}
N 4760 -240 7720 -240 {}
N 40 240 1020 240 {}
N 2000 -30 2000 -260 {}
N 2140 -30 2140 -260 {}
N 2240 0 2240 -260 {}
N 2380 0 2380 -260 {}
N 5600 0 5600 -260 {}
N 7860 -30 7860 -260 {}
N 1860 30 1860 260 {}
N 20 -260 20 260 {}
N 20 -260 2000 -260 {}
N 2000 -260 2140 -260 {}
N 2140 -260 2240 -260 {}
N 2240 -260 2380 -260 {}
N 2380 -260 5600 -260 {}
N 5600 -260 7860 -260 {}
N 20 260 1860 260 {}
N 2840 -30 2840 -280 {}
N 2980 -30 2980 -280 {}
N 3080 0 3080 -280 {}
N 3220 0 3220 -280 {}
N 6440 0 6440 -280 {}
N 8000 -30 8000 -280 {}
N 2700 30 2700 280 {}
N 0 -280 0 280 {}
N 0 -280 2840 -280 {}
N 2840 -280 2980 -280 {}
N 2980 -280 3080 -280 {}
N 3080 -280 3220 -280 {}
N 3220 -280 6440 -280 {}
N 6440 -280 8000 -280 {}
N 0 280 2700 280 {}
N 3680 -30 3680 -300 {}
N 3820 -30 3820 -300 {}
N 3920 0 3920 -300 {}
N 4060 0 4060 -300 {}
N 7280 0 7280 -300 {}
N 8140 -30 8140 -300 {}
N 3540 30 3540 300 {}
N -20 -300 -20 300 {}
N -20 -300 3680 -300 {}
N 3680 -300 3820 -300 {}
N 3820 -300 3920 -300 {}
N 3920 -300 4060 -300 {}
N 4060 -300 7280 -300 {}
N 7280 -300 8140 -300 {}
N -20 300 3540 300 {}
N 1580 -30 1580 -320 {}
N 4620 0 4620 -320 {}
N 1440 30 1440 320 {}
N -40 -320 -40 320 {}
N -40 -320 1580 -320 {}
N 1580 -320 4620 -320 {}
N -40 320 1440 320 {}
N 2420 -30 2420 -340 {}
N 5460 0 5460 -340 {}
N 2280 30 2280 340 {}
N -60 -340 -60 340 {}
N -60 -340 2420 -340 {}
N 2420 -340 5460 -340 {}
N -60 340 2280 340 {}
N 3260 -30 3260 -360 {}
N 6300 0 6300 -360 {}
N 3120 30 3120 360 {}
N -80 -360 -80 360 {}
N -80 -360 3260 -360 {}
N 3260 -360 6300 -360 {}
N -80 360 3120 360 {}
N 4100 -30 4100 -380 {}
N 7140 0 7140 -380 {}
N 3960 30 3960 380 {}
N -100 -380 -100 380 {}
N -100 -380 4100 -380 {}
N 4100 -380 7140 -380 {}
N -100 380 3960 380 {}
N 460 -30 460 -400 {}
N 1820 0 1820 -400 {}
N 2100 0 2100 -400 {}
N 3500 0 3500 -400 {}
N 3780 0 3780 -400 {}
N 320 30 320 400 {}
N -120 -400 -120 400 {}
N -120 -400 460 -400 {}
N 460 -400 1820 -400 {}
N 1820 -400 2100 -400 {}
N 2100 -400 3500 -400 {}
N 3500 -400 3780 -400 {}
N -120 400 320 400 {}
N 740 -30 740 -420 {}
N 2520 0 2520 -420 {}
N 2800 0 2800 -420 {}
N 3360 0 3360 -420 {}
N 3640 0 3640 -420 {}
N 600 30 600 420 {}
N -140 -420 -140 420 {}
N -140 -420 740 -420 {}
N 740 -420 2520 -420 {}
N 2520 -420 2800 -420 {}
N 2800 -420 3360 -420 {}
N 3360 -420 3640 -420 {}
N -140 420 600 420 {}
N 4660 -30 4660 -440 {}
N 4940 -30 4940 -440 {}
N 4520 30 4520 440 {}
N 4800 30 4800 440 {}
N -160 -440 -160 440 {}
N -160 -440 4660 -440 {}
N 4660 -440 4940 -440 {}
N -160 440 4520 440 {}
N 4520 440 4800 440 {}
N 5500 -30 5500 -460 {}
N 5780 -30 5780 -460 {}
N 5360 30 5360 460 {}
N 5640 30 5640 460 {}
N -180 -460 -180 460 {}
N -180 -460 5500 -460 {}
N 5500 -460 5780 -460 {}
N -180 460 5360 460 {}
N 5360 460 5640 460 {}
N 6340 -30 6340 -480 {}
N 6620 -30 6620 -480 {}
N 6200 30 6200 480 {}
N 6480 30 6480 480 {}
N -200 -480 -200 480 {}
N -200 -480 6340 -480 {}
N 6340 -480 6620 -480 {}
N -200 480 6200 480 {}
N 6200 480 6480 480 {}
N 7180 -30 7180 -500 {}
N 7460 -30 7460 -500 {}
N 7040 30 7040 500 {}
N 7320 30 7320 500 {}
N -220 -500 -220 500 {}
N -220 -500 7180 -500 {}
N 7180 -500 7460 -500 {}
N -220 500 7040 500 {}
N 7040 500 7320 500 {}
N 4800 -30 4800 -520 {}
N 5640 -30 5640 -520 {}
N 6480 -30 6480 -520 {}
N 7320 -30 7320 -520 {}
N 7580 -30 7580 -520 {}
N 4660 30 4660 520 {}
N 5500 30 5500 520 {}
N 6340 30 6340 520 {}
N 7180 30 7180 520 {}
N -240 -520 -240 520 {}
C {opin.sym} -400 -520 0 0 {name=p1 lab=y}
N -400 -520 -240 -520 {}
N -240 -520 4800 -520 {}
N 4800 -520 5640 -520 {}
N 5640 -520 6480 -520 {}
N 6480 -520 7320 -520 {}
N 7320 -520 7580 -520 {}
N -240 520 4660 520 {}
N 4660 520 5500 520 {}
N 5500 520 6340 520 {}
N 6340 520 7180 520 {}
C {ipin.sym} -320 560 0 0 {name=p2 lab=a[3:0]}
C {ipin.sym} -360 560 0 0 {name=p3 lab=s[1:0]}
C {iopin.sym} -440 560 0 0 {name=p4 lab=VDDQ}
C {iopin.sym} -480 560 0 0 {name=p5 lab=VSS}
T {Ms0bp, Ms0bn, Ms1bp, Ms1bn: static select inverters, minimum} 300 600 0 0 0.25 0.25 {}
T {Md0pa, Md0pb, Md0na, Md0nb, Md3pa, Md3pb, Md3na, Md3nb: static decode of each tap, minimum} 300 630 0 0 0.25 0.25 {}
T {Me0p, Me0n, Me3p, Me3n: static enable inverters, minimum} 300 660 0 0 0.25 0.25 {}
T {Mb0p, Mb0n, Mb3p, Mb3n: light tap load, same every tap} 300 690 0 0 0.25 0.25 {}
T {Mt0pa, Mt0na, Mt3pa, Mt3na: inverter of each tap into its gate} 300 720 0 0 0.25 0.25 {}
T {Mt0pe, Mt0ne, Mt3pe, Mt3ne: transmission gate to the output, so no node between the devices floats} 300 750 0 0 0.25 0.25 {}
T {cw_y: estimated wire joining the four tristates} 300 780 0 0 0.25 0.25 {}
T {cw_en0, cw_en1, cw_en2, cw_en3: estimated enable wires} 300 810 0 0 0.25 0.25 {}
T {drawn by xschem/draw.tcl from xschem/src/mux4.tcl} 300 -600 0 0 0.25 0.25 {}
