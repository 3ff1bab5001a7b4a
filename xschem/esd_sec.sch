v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=5.73 L=2.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 0 0 0 {name=l_R1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 440 0 0 0 {name=D1 model=diode_pw2nd_05v5_esd area=2.5 perim=11 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l_D1_a sig_type=std_logic lab=VSS}
C {sky130_fd_pr/diode.sym} 580 0 0 0 {name=D2 model=diode_pd2nw_05v5_esd area=2.5 perim=11 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l_D2_c sig_type=std_logic lab=VDDQ}
N 300 -30 300 -80 {}
C {iopin.sym} 120 -80 0 0 {name=p1 lab=in}
N 120 -80 300 -80 {}
N 440 -30 440 -100 {}
N 300 30 300 80 {}
N 580 30 580 80 {}
N 200 -100 200 80 {}
C {iopin.sym} 80 -100 0 0 {name=p2 lab=out}
N 80 -100 200 -100 {}
N 200 -100 440 -100 {}
N 200 80 300 80 {}
N 300 80 580 80 {}
C {iopin.sym} 40 120 0 0 {name=p3 lab=VDDQ}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
T {R1: about 200 ohm with its head, so the gate diodes carry about 25 mA with the pad 5 V past a rail} 300 160 0 0 0.25 0.25 {}
T {R1: 5.73 um wide for that current, and short, so it adds little capacitance to the pad} 300 190 0 0 0.25 0.25 {}
T {D1, D2: 0.5 by 5 um stripes keep the perimeter for current and halve the area, and clamp the preamp gates within a diode drop of the rails behind R1} 300 220 0 0 0.25 0.25 {}
T {drawn by xschem/draw.tcl from xschem/src/esd_sec.tcl} 300 -180 0 0 0.25 0.25 {}
