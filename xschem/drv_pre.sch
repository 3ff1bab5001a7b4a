v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=din}
C {ipin.sym} -400 40 0 0 {name=p2 lab=pu_code[4:0]}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd_code[4:0]}
C {opin.sym} -400 120 0 0 {name=p4 lab=pg[5:0]}
C {opin.sym} -400 160 0 0 {name=p5 lab=ng[5:0]}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDDQ}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MB1P W=1.26 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=din}
C {lab_pin.sym} 20 -370 0 0 {name=l2 lab=din_n}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=VDDQ}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDQ}
T {small input, din load} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MB1N W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=din}
C {lab_pin.sym} 20 -330 0 0 {name=l6 lab=din_n}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
T {small input, din load} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MB2P W=1.68 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -400 0 0 {name=l9 lab=din_n}
C {lab_pin.sym} 320 -370 0 0 {name=l10 lab=din_buf}
C {lab_pin.sym} 320 -430 0 0 {name=l11 lab=VDDQ}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=VDDQ}
T {drives twelve gate inputs} 360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MB2N W=2 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -300 0 0 {name=l13 lab=din_n}
C {lab_pin.sym} 320 -330 0 0 {name=l14 lab=din_buf}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=VSS}
T {drives twelve gate inputs} 360 -320 0 0 0.2 0.2 {}
C {capa.sym} 600 -350 0 0 {name=cw_din_buf value=5f}
C {lab_pin.sym} 600 -380 0 0 {name=l17 lab=din_buf}
C {lab_pin.sym} 600 -320 0 0 {name=l18 lab=VSS}
T {fanout strap to twelve gates} 640 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MCP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -400 0 0 {name=l19 lab=pd_code[0]}
C {lab_pin.sym} 920 -370 0 0 {name=l20 lab=pd_code_n0}
C {lab_pin.sym} 920 -430 0 0 {name=l21 lab=VDDQ}
C {lab_pin.sym} 920 -400 0 0 {name=l22 lab=VDDQ}
T {static code, minimum} 960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MCN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -300 0 0 {name=l23 lab=pd_code[0]}
C {lab_pin.sym} 920 -330 0 0 {name=l24 lab=pd_code_n0}
C {lab_pin.sym} 920 -270 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 920 -300 0 0 {name=l26 lab=VSS}
T {static code, minimum} 960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MCP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -400 0 0 {name=l27 lab=pd_code[1]}
C {lab_pin.sym} 1220 -370 0 0 {name=l28 lab=pd_code_n1}
C {lab_pin.sym} 1220 -430 0 0 {name=l29 lab=VDDQ}
C {lab_pin.sym} 1220 -400 0 0 {name=l30 lab=VDDQ}
T {static code, minimum} 1260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MCN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 -300 0 0 {name=l31 lab=pd_code[1]}
C {lab_pin.sym} 1220 -330 0 0 {name=l32 lab=pd_code_n1}
C {lab_pin.sym} 1220 -270 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1220 -300 0 0 {name=l34 lab=VSS}
T {static code, minimum} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MCP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -400 0 0 {name=l35 lab=pd_code[2]}
C {lab_pin.sym} 1520 -370 0 0 {name=l36 lab=pd_code_n2}
C {lab_pin.sym} 1520 -430 0 0 {name=l37 lab=VDDQ}
C {lab_pin.sym} 1520 -400 0 0 {name=l38 lab=VDDQ}
T {static code, minimum} 1560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MCN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -300 0 0 {name=l39 lab=pd_code[2]}
C {lab_pin.sym} 1520 -330 0 0 {name=l40 lab=pd_code_n2}
C {lab_pin.sym} 1520 -270 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1520 -300 0 0 {name=l42 lab=VSS}
T {static code, minimum} 1560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MCP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -400 0 0 {name=l43 lab=pd_code[3]}
C {lab_pin.sym} 1820 -370 0 0 {name=l44 lab=pd_code_n3}
C {lab_pin.sym} 1820 -430 0 0 {name=l45 lab=VDDQ}
C {lab_pin.sym} 1820 -400 0 0 {name=l46 lab=VDDQ}
T {static code, minimum} 1860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MCN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -300 0 0 {name=l47 lab=pd_code[3]}
C {lab_pin.sym} 1820 -330 0 0 {name=l48 lab=pd_code_n3}
C {lab_pin.sym} 1820 -270 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1820 -300 0 0 {name=l50 lab=VSS}
T {static code, minimum} 1860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MCP4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 -400 0 0 {name=l51 lab=pd_code[4]}
C {lab_pin.sym} 2120 -370 0 0 {name=l52 lab=pd_code_n4}
C {lab_pin.sym} 2120 -430 0 0 {name=l53 lab=VDDQ}
C {lab_pin.sym} 2120 -400 0 0 {name=l54 lab=VDDQ}
T {static code, minimum} 2160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=MCN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2080 -300 0 0 {name=l55 lab=pd_code[4]}
C {lab_pin.sym} 2120 -330 0 0 {name=l56 lab=pd_code_n4}
C {lab_pin.sym} 2120 -270 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2120 -300 0 0 {name=l58 lab=VSS}
T {static code, minimum} 2160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA0 W=1.26 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l59 lab=din_buf}
C {lab_pin.sym} 20 30 0 0 {name=l60 lab=pg[0]}
C {lab_pin.sym} 20 -30 0 0 {name=l61 lab=VDDQ}
C {lab_pin.sym} 20 0 0 0 {name=l62 lab=VDDQ}
T {fast pmos off, base} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPB0 W=1.26 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 0 0 0 {name=l63 lab=VDDQ}
C {lab_pin.sym} 220 30 0 0 {name=l64 lab=pg[0]}
C {lab_pin.sym} 220 -30 0 0 {name=l65 lab=VDDQ}
C {lab_pin.sym} 220 0 0 0 {name=l66 lab=VDDQ}
T {holds pmos off when unselected} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MPC0 W=1.26 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 100 0 0 {name=l67 lab=din_buf}
C {lab_pin.sym} 20 70 0 0 {name=l68 lab=pg[0]}
C {lab_pin.sym} 20 130 0 0 {name=l69 lab=pg_s0}
C {lab_pin.sym} 20 100 0 0 {name=l70 lab=VSS}
T {slew of pmos turn-on, base} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MPD0 W=1.26 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 200 0 0 {name=l71 lab=VDDQ}
C {lab_pin.sym} 20 170 0 0 {name=l72 lab=pg_s0}
C {lab_pin.sym} 20 230 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l74 lab=VSS}
T {code select, same as slew device} 60 180 0 0 0.2 0.2 {}
C {capa.sym} 200 150 0 0 {name=cw_pg0 value=7.5f}
C {lab_pin.sym} 200 120 0 0 {name=l75 lab=pg[0]}
C {lab_pin.sym} 200 180 0 0 {name=l76 lab=VSS}
T {route to the leg gate} 240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNA0 W=1.68 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 500 0 0 {name=l77 lab=din_buf}
C {lab_pin.sym} 20 470 0 0 {name=l78 lab=ng[0]}
C {lab_pin.sym} 20 530 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l80 lab=VSS}
T {fast nmos off, base} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNB0 W=1.68 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 500 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 220 470 0 0 {name=l82 lab=ng[0]}
C {lab_pin.sym} 220 530 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l84 lab=VSS}
T {holds nmos off when unselected} 260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MNC0 W=1.68 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 700 0 0 {name=l85 lab=din_buf}
C {lab_pin.sym} 20 730 0 0 {name=l86 lab=ng[0]}
C {lab_pin.sym} 20 670 0 0 {name=l87 lab=ng_s0}
C {lab_pin.sym} 20 700 0 0 {name=l88 lab=VDDQ}
T {slew of nmos turn-on, base} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MND0 W=1.68 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 600 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 20 630 0 0 {name=l90 lab=ng_s0}
C {lab_pin.sym} 20 570 0 0 {name=l91 lab=VDDQ}
C {lab_pin.sym} 20 600 0 0 {name=l92 lab=VDDQ}
T {code select, same as slew device} 60 580 0 0 0.2 0.2 {}
C {capa.sym} 200 650 0 0 {name=cw_ng0 value=7.5f}
C {lab_pin.sym} 200 620 0 0 {name=l93 lab=ng[0]}
C {lab_pin.sym} 200 680 0 0 {name=l94 lab=VSS}
T {route to the leg gate} 240 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 0 0 0 {name=l95 lab=din_buf}
C {lab_pin.sym} 420 30 0 0 {name=l96 lab=pg[1]}
C {lab_pin.sym} 420 -30 0 0 {name=l97 lab=VDDQ}
C {lab_pin.sym} 420 0 0 0 {name=l98 lab=VDDQ}
T {fast pmos off, bit 0} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPB1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 0 0 0 {name=l99 lab=pu_code[0]}
C {lab_pin.sym} 620 30 0 0 {name=l100 lab=pg[1]}
C {lab_pin.sym} 620 -30 0 0 {name=l101 lab=VDDQ}
C {lab_pin.sym} 620 0 0 0 {name=l102 lab=VDDQ}
T {holds pmos off when unselected} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MPC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 100 0 0 {name=l103 lab=din_buf}
C {lab_pin.sym} 420 70 0 0 {name=l104 lab=pg[1]}
C {lab_pin.sym} 420 130 0 0 {name=l105 lab=pg_s1}
C {lab_pin.sym} 420 100 0 0 {name=l106 lab=VSS}
T {slew of pmos turn-on, bit 0} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MPD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 200 0 0 {name=l107 lab=pu_code[0]}
C {lab_pin.sym} 420 170 0 0 {name=l108 lab=pg_s1}
C {lab_pin.sym} 420 230 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l110 lab=VSS}
T {code select, same as slew device} 460 180 0 0 0.2 0.2 {}
C {capa.sym} 600 150 0 0 {name=cw_pg1 value=2.125f}
C {lab_pin.sym} 600 120 0 0 {name=l111 lab=pg[1]}
C {lab_pin.sym} 600 180 0 0 {name=l112 lab=VSS}
T {route to the leg gate} 640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MNA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 500 0 0 {name=l113 lab=din_buf}
C {lab_pin.sym} 420 470 0 0 {name=l114 lab=ng[1]}
C {lab_pin.sym} 420 530 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l116 lab=VSS}
T {fast nmos off, bit 0} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 500 0 0 {name=l117 lab=pd_code_n0}
C {lab_pin.sym} 620 470 0 0 {name=l118 lab=ng[1]}
C {lab_pin.sym} 620 530 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l120 lab=VSS}
T {holds nmos off when unselected} 660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 700 0 0 {name=l121 lab=din_buf}
C {lab_pin.sym} 420 730 0 0 {name=l122 lab=ng[1]}
C {lab_pin.sym} 420 670 0 0 {name=l123 lab=ng_s1}
C {lab_pin.sym} 420 700 0 0 {name=l124 lab=VDDQ}
T {slew of nmos turn-on, bit 0} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 600 0 0 {name=l125 lab=pd_code_n0}
C {lab_pin.sym} 420 630 0 0 {name=l126 lab=ng_s1}
C {lab_pin.sym} 420 570 0 0 {name=l127 lab=VDDQ}
C {lab_pin.sym} 420 600 0 0 {name=l128 lab=VDDQ}
T {code select, same as slew device} 460 580 0 0 0.2 0.2 {}
C {capa.sym} 600 650 0 0 {name=cw_ng1 value=2.125f}
C {lab_pin.sym} 600 620 0 0 {name=l129 lab=ng[1]}
C {lab_pin.sym} 600 680 0 0 {name=l130 lab=VSS}
T {route to the leg gate} 640 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPA2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 0 0 0 {name=l131 lab=din_buf}
C {lab_pin.sym} 820 30 0 0 {name=l132 lab=pg[2]}
C {lab_pin.sym} 820 -30 0 0 {name=l133 lab=VDDQ}
C {lab_pin.sym} 820 0 0 0 {name=l134 lab=VDDQ}
T {fast pmos off, bit 1} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPB2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 0 0 0 {name=l135 lab=pu_code[1]}
C {lab_pin.sym} 1020 30 0 0 {name=l136 lab=pg[2]}
C {lab_pin.sym} 1020 -30 0 0 {name=l137 lab=VDDQ}
C {lab_pin.sym} 1020 0 0 0 {name=l138 lab=VDDQ}
T {holds pmos off when unselected} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MPC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 100 0 0 {name=l139 lab=din_buf}
C {lab_pin.sym} 820 70 0 0 {name=l140 lab=pg[2]}
C {lab_pin.sym} 820 130 0 0 {name=l141 lab=pg_s2}
C {lab_pin.sym} 820 100 0 0 {name=l142 lab=VSS}
T {slew of pmos turn-on, bit 1} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MPD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 200 0 0 {name=l143 lab=pu_code[1]}
C {lab_pin.sym} 820 170 0 0 {name=l144 lab=pg_s2}
C {lab_pin.sym} 820 230 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l146 lab=VSS}
T {code select, same as slew device} 860 180 0 0 0.2 0.2 {}
C {capa.sym} 1000 150 0 0 {name=cw_pg2 value=2.25f}
C {lab_pin.sym} 1000 120 0 0 {name=l147 lab=pg[2]}
C {lab_pin.sym} 1000 180 0 0 {name=l148 lab=VSS}
T {route to the leg gate} 1040 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 500 0 0 {name=l149 lab=din_buf}
C {lab_pin.sym} 820 470 0 0 {name=l150 lab=ng[2]}
C {lab_pin.sym} 820 530 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l152 lab=VSS}
T {fast nmos off, bit 1} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 500 0 0 {name=l153 lab=pd_code_n1}
C {lab_pin.sym} 1020 470 0 0 {name=l154 lab=ng[2]}
C {lab_pin.sym} 1020 530 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l156 lab=VSS}
T {holds nmos off when unselected} 1060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MNC2 W=0.65 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 700 0 0 {name=l157 lab=din_buf}
C {lab_pin.sym} 820 730 0 0 {name=l158 lab=ng[2]}
C {lab_pin.sym} 820 670 0 0 {name=l159 lab=ng_s2}
C {lab_pin.sym} 820 700 0 0 {name=l160 lab=VDDQ}
T {slew of nmos turn-on, bit 1} 860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MND2 W=0.65 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 600 0 0 {name=l161 lab=pd_code_n1}
C {lab_pin.sym} 820 630 0 0 {name=l162 lab=ng_s2}
C {lab_pin.sym} 820 570 0 0 {name=l163 lab=VDDQ}
C {lab_pin.sym} 820 600 0 0 {name=l164 lab=VDDQ}
T {code select, same as slew device} 860 580 0 0 0.2 0.2 {}
C {capa.sym} 1000 650 0 0 {name=cw_ng2 value=2.25f}
C {lab_pin.sym} 1000 620 0 0 {name=l165 lab=ng[2]}
C {lab_pin.sym} 1000 680 0 0 {name=l166 lab=VSS}
T {route to the leg gate} 1040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPA3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 0 0 0 {name=l167 lab=din_buf}
C {lab_pin.sym} 1220 30 0 0 {name=l168 lab=pg[3]}
C {lab_pin.sym} 1220 -30 0 0 {name=l169 lab=VDDQ}
C {lab_pin.sym} 1220 0 0 0 {name=l170 lab=VDDQ}
T {fast pmos off, bit 2} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPB3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 0 0 0 {name=l171 lab=pu_code[2]}
C {lab_pin.sym} 1420 30 0 0 {name=l172 lab=pg[3]}
C {lab_pin.sym} 1420 -30 0 0 {name=l173 lab=VDDQ}
C {lab_pin.sym} 1420 0 0 0 {name=l174 lab=VDDQ}
T {holds pmos off when unselected} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MPC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 100 0 0 {name=l175 lab=din_buf}
C {lab_pin.sym} 1220 70 0 0 {name=l176 lab=pg[3]}
C {lab_pin.sym} 1220 130 0 0 {name=l177 lab=pg_s3}
C {lab_pin.sym} 1220 100 0 0 {name=l178 lab=VSS}
T {slew of pmos turn-on, bit 2} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MPD3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 200 0 0 {name=l179 lab=pu_code[2]}
C {lab_pin.sym} 1220 170 0 0 {name=l180 lab=pg_s3}
C {lab_pin.sym} 1220 230 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l182 lab=VSS}
T {code select, same as slew device} 1260 180 0 0 0.2 0.2 {}
C {capa.sym} 1400 150 0 0 {name=cw_pg3 value=2.5f}
C {lab_pin.sym} 1400 120 0 0 {name=l183 lab=pg[3]}
C {lab_pin.sym} 1400 180 0 0 {name=l184 lab=VSS}
T {route to the leg gate} 1440 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MNA3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 500 0 0 {name=l185 lab=din_buf}
C {lab_pin.sym} 1220 470 0 0 {name=l186 lab=ng[3]}
C {lab_pin.sym} 1220 530 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l188 lab=VSS}
T {fast nmos off, bit 2} 1260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MNB3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 500 0 0 {name=l189 lab=pd_code_n2}
C {lab_pin.sym} 1420 470 0 0 {name=l190 lab=ng[3]}
C {lab_pin.sym} 1420 530 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1420 500 0 0 {name=l192 lab=VSS}
T {holds nmos off when unselected} 1460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MNC3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 700 0 0 {name=l193 lab=din_buf}
C {lab_pin.sym} 1220 730 0 0 {name=l194 lab=ng[3]}
C {lab_pin.sym} 1220 670 0 0 {name=l195 lab=ng_s3}
C {lab_pin.sym} 1220 700 0 0 {name=l196 lab=VDDQ}
T {slew of nmos turn-on, bit 2} 1260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MND3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 600 0 0 {name=l197 lab=pd_code_n2}
C {lab_pin.sym} 1220 630 0 0 {name=l198 lab=ng_s3}
C {lab_pin.sym} 1220 570 0 0 {name=l199 lab=VDDQ}
C {lab_pin.sym} 1220 600 0 0 {name=l200 lab=VDDQ}
T {code select, same as slew device} 1260 580 0 0 0.2 0.2 {}
C {capa.sym} 1400 650 0 0 {name=cw_ng3 value=2.5f}
C {lab_pin.sym} 1400 620 0 0 {name=l201 lab=ng[3]}
C {lab_pin.sym} 1400 680 0 0 {name=l202 lab=VSS}
T {route to the leg gate} 1440 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPA4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 0 0 0 {name=l203 lab=din_buf}
C {lab_pin.sym} 1620 30 0 0 {name=l204 lab=pg[4]}
C {lab_pin.sym} 1620 -30 0 0 {name=l205 lab=VDDQ}
C {lab_pin.sym} 1620 0 0 0 {name=l206 lab=VDDQ}
T {fast pmos off, bit 3} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPB4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 0 0 0 {name=l207 lab=pu_code[3]}
C {lab_pin.sym} 1820 30 0 0 {name=l208 lab=pg[4]}
C {lab_pin.sym} 1820 -30 0 0 {name=l209 lab=VDDQ}
C {lab_pin.sym} 1820 0 0 0 {name=l210 lab=VDDQ}
T {holds pmos off when unselected} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MPC4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 100 0 0 {name=l211 lab=din_buf}
C {lab_pin.sym} 1620 70 0 0 {name=l212 lab=pg[4]}
C {lab_pin.sym} 1620 130 0 0 {name=l213 lab=pg_s4}
C {lab_pin.sym} 1620 100 0 0 {name=l214 lab=VSS}
T {slew of pmos turn-on, bit 3} 1660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MPD4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 200 0 0 {name=l215 lab=pu_code[3]}
C {lab_pin.sym} 1620 170 0 0 {name=l216 lab=pg_s4}
C {lab_pin.sym} 1620 230 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l218 lab=VSS}
T {code select, same as slew device} 1660 180 0 0 0.2 0.2 {}
C {capa.sym} 1800 150 0 0 {name=cw_pg4 value=3f}
C {lab_pin.sym} 1800 120 0 0 {name=l219 lab=pg[4]}
C {lab_pin.sym} 1800 180 0 0 {name=l220 lab=VSS}
T {route to the leg gate} 1840 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MNA4 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 500 0 0 {name=l221 lab=din_buf}
C {lab_pin.sym} 1620 470 0 0 {name=l222 lab=ng[4]}
C {lab_pin.sym} 1620 530 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1620 500 0 0 {name=l224 lab=VSS}
T {fast nmos off, bit 3} 1660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MNB4 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 500 0 0 {name=l225 lab=pd_code_n3}
C {lab_pin.sym} 1820 470 0 0 {name=l226 lab=ng[4]}
C {lab_pin.sym} 1820 530 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 1820 500 0 0 {name=l228 lab=VSS}
T {holds nmos off when unselected} 1860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MNC4 W=1.26 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 700 0 0 {name=l229 lab=din_buf}
C {lab_pin.sym} 1620 730 0 0 {name=l230 lab=ng[4]}
C {lab_pin.sym} 1620 670 0 0 {name=l231 lab=ng_s4}
C {lab_pin.sym} 1620 700 0 0 {name=l232 lab=VDDQ}
T {slew of nmos turn-on, bit 3} 1660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MND4 W=1.26 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 600 0 0 {name=l233 lab=pd_code_n3}
C {lab_pin.sym} 1620 630 0 0 {name=l234 lab=ng_s4}
C {lab_pin.sym} 1620 570 0 0 {name=l235 lab=VDDQ}
C {lab_pin.sym} 1620 600 0 0 {name=l236 lab=VDDQ}
T {code select, same as slew device} 1660 580 0 0 0.2 0.2 {}
C {capa.sym} 1800 650 0 0 {name=cw_ng4 value=3f}
C {lab_pin.sym} 1800 620 0 0 {name=l237 lab=ng[4]}
C {lab_pin.sym} 1800 680 0 0 {name=l238 lab=VSS}
T {route to the leg gate} 1840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPA5 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 0 0 0 {name=l239 lab=din_buf}
C {lab_pin.sym} 2020 30 0 0 {name=l240 lab=pg[5]}
C {lab_pin.sym} 2020 -30 0 0 {name=l241 lab=VDDQ}
C {lab_pin.sym} 2020 0 0 0 {name=l242 lab=VDDQ}
T {fast pmos off, bit 4} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPB5 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 0 0 0 {name=l243 lab=pu_code[4]}
C {lab_pin.sym} 2220 30 0 0 {name=l244 lab=pg[5]}
C {lab_pin.sym} 2220 -30 0 0 {name=l245 lab=VDDQ}
C {lab_pin.sym} 2220 0 0 0 {name=l246 lab=VDDQ}
T {holds pmos off when unselected} 2260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MPC5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 100 0 0 {name=l247 lab=din_buf}
C {lab_pin.sym} 2020 70 0 0 {name=l248 lab=pg[5]}
C {lab_pin.sym} 2020 130 0 0 {name=l249 lab=pg_s5}
C {lab_pin.sym} 2020 100 0 0 {name=l250 lab=VSS}
T {slew of pmos turn-on, bit 4} 2060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MPD5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 200 0 0 {name=l251 lab=pu_code[4]}
C {lab_pin.sym} 2020 170 0 0 {name=l252 lab=pg_s5}
C {lab_pin.sym} 2020 230 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l254 lab=VSS}
T {code select, same as slew device} 2060 180 0 0 0.2 0.2 {}
C {capa.sym} 2200 150 0 0 {name=cw_pg5 value=4f}
C {lab_pin.sym} 2200 120 0 0 {name=l255 lab=pg[5]}
C {lab_pin.sym} 2200 180 0 0 {name=l256 lab=VSS}
T {route to the leg gate} 2240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MNA5 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 500 0 0 {name=l257 lab=din_buf}
C {lab_pin.sym} 2020 470 0 0 {name=l258 lab=ng[5]}
C {lab_pin.sym} 2020 530 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 2020 500 0 0 {name=l260 lab=VSS}
T {fast nmos off, bit 4} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MNB5 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 500 0 0 {name=l261 lab=pd_code_n4}
C {lab_pin.sym} 2220 470 0 0 {name=l262 lab=ng[5]}
C {lab_pin.sym} 2220 530 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 2220 500 0 0 {name=l264 lab=VSS}
T {holds nmos off when unselected} 2260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MNC5 W=1.68 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 700 0 0 {name=l265 lab=din_buf}
C {lab_pin.sym} 2020 730 0 0 {name=l266 lab=ng[5]}
C {lab_pin.sym} 2020 670 0 0 {name=l267 lab=ng_s5}
C {lab_pin.sym} 2020 700 0 0 {name=l268 lab=VDDQ}
T {slew of nmos turn-on, bit 4} 2060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MND5 W=1.68 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 600 0 0 {name=l269 lab=pd_code_n4}
C {lab_pin.sym} 2020 630 0 0 {name=l270 lab=ng_s5}
C {lab_pin.sym} 2020 570 0 0 {name=l271 lab=VDDQ}
C {lab_pin.sym} 2020 600 0 0 {name=l272 lab=VDDQ}
T {code select, same as slew device} 2060 580 0 0 0.2 0.2 {}
C {capa.sym} 2200 650 0 0 {name=cw_ng5 value=4f}
C {lab_pin.sym} 2200 620 0 0 {name=l273 lab=ng[5]}
C {lab_pin.sym} 2200 680 0 0 {name=l274 lab=VSS}
T {route to the leg gate} 2240 630 0 0 0.2 0.2 {}
