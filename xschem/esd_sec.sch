v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 200 ohm with its head, so the gate diodes
carry about 25 mA with the pad 5 V past a rail
5.73 um wide for that current and short,
so it adds little capacitance to the pad} 60 40 0 0 0.25 0.25 {}
T {0.5 by 5 um stripes keep the perimeter for current
and halve the area, and clamp the preamp gates
within a diode drop of the rails behind R1} 290 -60 0 0 0.25 0.25 {}
N 0 -160 260 -160 {}
N 0 160 260 160 {}
N 0 0 100 0 {}
N 160 0 260 0 {}
N 260 0 380 0 {}
N 260 -30 260 0 {}
N 260 0 260 30 {}
N 260 -160 260 -90 {}
N 260 90 260 160 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=in}
C {iopin.sym} 380 0 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -160 0 1 {name=p3 lab=VDDQ}
C {iopin.sym} 0 160 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 130 0 3 0 {name=R1 W=5.73 L=2.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 130 20 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 260 60 0 0 {name=D1 model=diode_pw2nd_05v5_esd area=2.5 perim=11 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 260 -60 0 0 {name=D2 model=diode_pd2nw_05v5_esd area=2.5 perim=11 spiceprefix=X}
