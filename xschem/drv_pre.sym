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
L 4 -80 150 80 150 {}
L 4 -80 -10 -80 150 {}
L 4 80 -10 80 150 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7 -97.5 12 {name=din dir=in}
T {din} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27 -97.5 32 {name=pu_code[4:0] dir=in}
T {pu_code[4:0]} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47 -97.5 52 {name=pd_code[4:0] dir=in}
T {pd_code[4:0]} -75 44 0 0 0.2 0.2 {}
L 4 80 70 100 70 {}
B 5 97.5 67 102.5 72 {name=pg[5:0] dir=out}
T {pg[5:0]} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
B 5 97.5 87 102.5 92 {name=ng[5:0] dir=out}
T {ng[5:0]} 75 84 0 1 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107 -97.5 112 {name=VDDQ dir=inout}
T {VDDQ} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127 -97.5 132 {name=VSS dir=inout}
T {VSS} -75 124 0 0 0.2 0.2 {}
T {@symname} -60 155 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
