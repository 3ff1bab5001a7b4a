v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
T {@symname} -60 90 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d dir=in}
L 4 -100 0 -80 0 {}
T {d} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ck dir=in}
L 4 -100 20 -80 20 {}
T {ck} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ckb dir=in}
L 4 -100 40 -80 40 {}
T {ckb} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=rst_n dir=in}
L 4 -100 60 -80 60 {}
T {rst_n} -75 56 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=qb dir=out}
L 4 100 0 80 0 {}
T {qb} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VDDQ dir=inout}
L 4 100 20 80 20 {}
T {VDDQ} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 100 40 80 40 {}
T {VSS} 75 36 0 1 0.2 0.2 {}
