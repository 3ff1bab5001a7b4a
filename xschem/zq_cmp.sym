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
B 5 -102.5 7.5 -97.5 12.5 {name=inp dir=in}
T {inp} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=inn dir=in}
T {inn} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=swap dir=in}
T {swap} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=ck dir=in}
T {ck} -75 64 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=out_p dir=out}
T {out_p} 40 4 0 0 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=out_n dir=out}
T {out_n} 40 24 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=VDDQ dir=inout}
T {VDDQ} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=VSS dir=inout}
T {VSS} -75 124 0 0 0.2 0.2 {}
T {@symname} -60 155 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
