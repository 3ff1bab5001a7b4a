v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1
model=diode_pw2nd_05v5_esd
area=35
perim=74
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {esd model, 35 um2 keeps 88 ff} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 -150 0 0 {name=D2
model=diode_pd2nw_05v5_esd
area=35
perim=74
spiceprefix=X
}
C {lab_pin.sym} 0 -180 0 0 {name=l3 lab=VDDQ}
C {lab_pin.sym} 0 -120 0 0 {name=l4 lab=pad}
T {esd model, 35 um2 keeps 88 ff} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m2.sym} 300 -80 0 0 {name=R1
W=6
L=24
model=res_generic_m2
mult=1}
C {lab_pin.sym} 300 -110 0 0 {name=l5 lab=pad}
C {lab_pin.sym} 300 -50 0 0 {name=l6 lab=core}
T {0.5 ohm m2 strap, 6 um for 15 ma} 340 -90 0 0 0.2 0.2 {}
C {iopin.sym} -250 -150 0 0 {name=p1 lab=pad}
C {iopin.sym} -250 -120 0 0 {name=p2 lab=core}
C {iopin.sym} -250 -90 0 0 {name=p3 lab=VDDQ}
C {iopin.sym} -250 -60 0 0 {name=p4 lab=VSS}
