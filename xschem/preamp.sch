v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.1 kohm sets gain and common mode with the tail,
same poly as R2 of bias_gen
res_high_po has no voltage term, so there is
no false operating point at large swing} 480 -220 0 0 0.25 0.25 {}
T {route to the next stage} 640 -20 0 0 0.25 0.25 {}
T {small and short, so the common
source follows a falling pad} 480 30 0 0 0.25 0.25 {}
T {46 times Mrc, keeps the mirror's drain
off the common source} 420 100 0 0 0.25 0.25 {}
T {46 units of M3 give the tail current} 420 210 0 0 0.25 0.25 {}
T {weak top device holds M3 near the edge of triode,
so M4 works with the tail as low as 0.3 V} -40 130 0 0 0.25 0.25 {}
T {unit of the tail mirror} 0 210 0 0 0.25 0.25 {}
N 100 -240 440 -240 {}
N 100 300 380 300 {}
N 320 -240 320 -180 {}
N 440 -240 440 -180 {}
N 320 -120 320 -80 {}
N 320 -80 320 -30 {}
N 240 -80 320 -80 {}
N 320 -80 680 -80 {}
N 440 -120 440 -60 {}
N 440 -60 440 -30 {}
N 440 -60 680 -60 {}
N 620 -60 620 -30 {}
N 100 0 280 0 {}
N 480 0 520 0 {}
N 320 30 320 60 {}
N 440 30 440 60 {}
N 320 60 380 60 {}
N 380 60 440 60 {}
N 380 60 380 90 {}
N 380 150 380 190 {}
N 380 250 380 300 {}
N 180 150 180 190 {}
N 180 250 180 300 {}
N 100 70 180 70 {}
N 180 70 280 70 {}
N 180 70 180 90 {}
N 280 70 280 120 {}
N 280 120 280 220 {}
N 220 120 280 120 {}
N 280 120 340 120 {}
N 220 220 280 220 {}
N 280 220 340 220 {}
C {ipin.sym} 100 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 520 0 0 1 {name=p2 lab=inn}
C {ipin.sym} 100 70 0 0 {name=p3 lab=ib}
C {opin.sym} 680 -60 0 0 {name=p4 lab=outp}
C {opin.sym} 680 -80 0 0 {name=p5 lab=outn}
C {iopin.sym} 100 -240 0 1 {name=p6 lab=VDDQ}
C {iopin.sym} 100 300 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 -150 0 0 {name=R1 W=2.85 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -150 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -150 0 1 {name=R2 W=2.85 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 -150 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {capa.sym} 240 -50 0 0 {name=cw_outn m=1 value=5f}
C {lab_pin.sym} 240 -20 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {capa.sym} 620 0 0 0 {name=cw_outp m=1 value=5f}
C {lab_pin.sym} 620 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 0 0 1 {name=M2 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 120 0 0 {name=Mcas W=19.32 L=0.25 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=M4 W=2 L=0.5 nf=1 mult=46 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 1 {name=Mrc W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 120 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 1 {name=M3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 220 0 0 {name=l10 sig_type=std_logic lab=VSS}
