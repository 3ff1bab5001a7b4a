v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
T {@symname} -60 130 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ck2g_p dir=in}
L 4 -100 0 -80 0 {}
T {ck2g_p} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ck2g_n dir=in}
L 4 -100 20 -80 20 {}
T {ck2g_n} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=rst_n dir=in}
L 4 -100 40 -80 40 {}
T {rst_n} -75 36 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=i dir=out}
L 4 100 0 80 0 {}
T {i} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ib dir=out}
L 4 100 20 80 20 {}
T {ib} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=q dir=out}
L 4 100 40 80 40 {}
T {q} 75 36 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=qb dir=out}
L 4 100 60 80 60 {}
T {qb} 75 56 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VDDQ dir=inout}
L 4 100 80 80 80 {}
T {VDDQ} 75 76 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
L 4 100 100 80 100 {}
T {VSS} 75 96 0 1 0.2 0.2 {}
