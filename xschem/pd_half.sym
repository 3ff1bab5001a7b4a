v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 90 80 90 {}
L 4 -80 -10 -80 90 {}
L 4 80 -10 80 90 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7 -97.5 12 {name=ng[5:0] dir=in}
T {ng[5:0]} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27 -97.5 32 {name=pad dir=inout}
T {pad} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47 -97.5 52 {name=VDDQ dir=inout}
T {VDDQ} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67 -97.5 72 {name=VSS dir=inout}
T {VSS} -75 64 0 0 0.2 0.2 {}
T {@symname} -60 95 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
