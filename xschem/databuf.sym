v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=a dir=in}
L 4 -100 -30 -120 -30 {}
T {a} -90 -36 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=y dir=out}
L 4 100 -10 120 -10 {}
T {y} 90 -16 0 1 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDDQ dir=inout}
L 4 -100 10 -120 10 {}
T {VDDQ} -90 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -120 30 {}
T {VSS} -90 24 0 0 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} -60 55 0 0 0.2 0.2 {}
