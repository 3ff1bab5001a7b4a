v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
T {@symname} -40 -110 0 0 0.3 0.3 {}
T {@name} -40 85 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=code[5:0] dir=in}
L 4 -100 -60 -80 -60 {}
T {code[5:0]} -75 -68 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ib dir=inout}
L 4 80 -60 100 -60 {}
T {ib} 75 -68 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=iswing dir=out}
L 4 80 -40 100 -40 {}
T {iswing} 75 -48 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=bias dir=out}
L 4 80 -20 100 -20 {}
T {bias} 75 -28 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vswing dir=out}
L 4 80 0 100 0 {}
T {vswing} 75 -8 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VDDQ dir=inout}
L 4 80 20 100 20 {}
T {VDDQ} 75 12 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 80 40 100 40 {}
T {VSS} 75 32 0 1 0.2 0.2 {}
