v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 70 -80 70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
T {pd} -75 -56 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {ib_pre_dq} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {ib_pre_dqs} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {ib_line_dq} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {ib_line_dqs} 75 4 0 1 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {VDDQ} 5 -68 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {VSS} 5 56 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=pd dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=ib_pre_dq dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=ib_pre_dqs dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=ib_line_dq dir=out}
B 5 97.5 7.5 102.5 12.5 {name=ib_line_dqs dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDDQ dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} -40 74 0 0 0.25 0.25 {}
T {@name} -40 -86 0 0 0.25 0.25 {}
