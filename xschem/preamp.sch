v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -150 0 0 {name=p1 lab=inp}
C {ipin.sym} 400 -150 0 0 {name=p2 lab=inn}
C {ipin.sym} -180 -120 0 0 {name=p3 lab=ib}
C {opin.sym} 560 -225 0 0 {name=p4 lab=outp}
C {opin.sym} 260 -225 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 -300 0 0 {name=R1 W=6.4 L=3.45 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 0 {name=l1 lab=VDDQ}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=VSS}
T {sets gain and output common mode with the tail} 220 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 500 -300 0 0 {name=R2 W=6.4 L=3.45 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -330 0 0 {name=l3 lab=VDDQ}
C {lab_pin.sym} 480 -300 0 0 {name=l4 lab=VSS}
T {matches R1} 520 -340 0 0 0.2 0.2 {}
C {capa.sym} 260 -195 0 0 {name=cw_outn m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 -165 0 0 {name=l5 lab=VSS}
C {capa.sym} 560 -195 0 0 {name=cw_outp m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 -165 0 0 {name=l6 lab=VSS}
T {route to the next stage} 580 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -150 0 0 {name=M1 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 -150 0 1 {name=l7 lab=VSS}
T {small and short, so the common source} 20 -110 0 0 0.2 0.2 {}
T {follows a falling pad} 20 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -150 0 0 {name=M2 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -150 0 1 {name=l8 lab=VSS}
T {matches M1} 520 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 -30 0 0 {name=Mcas W=19.32 L=0.25 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 -30 0 1 {name=l9 lab=VSS}
T {46 times Mrc, keeps the mirror's drain off the common source} 370 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 70 0 0 {name=M4 W=2 L=0.5 nf=1 mult=46 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 70 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 350 100 0 1 {name=l11 lab=VSS}
T {46 units of M3 give the tail current} 370 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -30 0 0 {name=Mrc W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -30 0 1 {name=l12 lab=VSS}
T {weak top device holds M3 near the edge of triode,} -420 -50 0 0 0.2 0.2 {}
T {so M4 works with the tail as low as 0.3 V} -420 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 70 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 70 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l14 lab=VSS}
T {unit of the tail mirror} -420 80 0 0 0.2 0.2 {}
N 200 -270 200 -225 {lab=outn}
N 200 -225 200 -180 {lab=outn}
N 500 -270 500 -225 {lab=outp}
N 500 -225 500 -180 {lab=outp}
N 500 -225 560 -225 {lab=outp}
N 200 -225 260 -225 {lab=outn}
N 100 -150 160 -150 {lab=inp}
N 400 -150 460 -150 {lab=inn}
N 200 -120 200 -80 {lab=tail}
N 200 -80 500 -80 {lab=tail}
N 500 -120 500 -80 {lab=tail}
N 350 -80 350 -60 {lab=tail}
N 350 0 350 40 {lab=source}
N -180 -120 -180 -60 {lab=ib}
N -220 -90 -180 -90 {lab=ib}
N -220 -90 -220 70 {lab=ib}
N 310 -30 310 70 {lab=ib}
N -220 -10 310 -10 {lab=ib}
N -180 0 -180 40 {lab=reference}
