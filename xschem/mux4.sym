v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -50 80 50 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 55 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=a[3:0] dir=in}
L 4 -100 -30 -80 -30 {}
T {a[3:0]} -75 -38 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=s[1:0] dir=in}
L 4 -100 -10 -80 -10 {}
T {s[1:0]} -75 -18 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=y dir=out}
L 4 80 -30 100 -30 {}
T {y} 75 -38 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VDDQ dir=inout}
L 4 80 -10 100 -10 {}
T {VDDQ} 75 -18 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VSS dir=inout}
L 4 80 10 100 10 {}
T {VSS} 75 2 0 1 0.2 0.2 {}
