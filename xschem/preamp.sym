v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
T {inp} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {ib} -75 -6 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {outp} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {outn} 75 -26 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {VDDQ} 5 -58 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {VSS} 5 46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ib dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDQ dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 64 0 0 0.25 0.25 {}
T {@name} -40 -76 0 0 0.25 0.25 {}
