v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
T {code[4:0]} -75 -26 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {vref} 75 -26 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {VDDQ} 5 -38 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
T {VSS} 5 26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=code[4:0] dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vref dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDQ dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -40 44 0 0 0.25 0.25 {}
T {@name} -40 -56 0 0 0.25 0.25 {}
