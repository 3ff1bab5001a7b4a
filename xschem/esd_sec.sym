v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=in dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=out dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDQ dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {in} -35 -27 0 0 0.15 0.15 {}
T {out} 35 -27 0 1 0.15 0.15 {}
T {VDDQ} 5 -37 0 0 0.15 0.15 {}
T {VSS} 5 27 0 0 0.15 0.15 {}
