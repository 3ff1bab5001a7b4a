v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
T {@symname} -40 -90 0 0 0.3 0.3 {}
T {@name} -40 65 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
L 4 -100 -40 -80 -40 {}
T {inp} -75 -48 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
L 4 -100 -20 -80 -20 {}
T {inn} -75 -28 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=bias dir=in}
L 4 -100 0 -80 0 {}
T {bias} -75 -8 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vswing dir=in}
L 4 -100 20 -80 20 {}
T {vswing} -75 12 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out}
L 4 80 -40 100 -40 {}
T {outp} 75 -48 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out}
L 4 80 -20 100 -20 {}
T {outn} 75 -28 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDDQ dir=inout}
L 4 80 0 100 0 {}
T {VDDQ} 75 -8 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 80 20 100 20 {}
T {VSS} 75 12 0 1 0.2 0.2 {}
