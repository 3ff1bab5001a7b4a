v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
L 4 -100 -60 -120 -60 {}
T {inp} -90 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in}
L 4 -100 -40 -120 -40 {}
T {inn} -90 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ck dir=in}
L 4 -100 -20 -120 -20 {}
T {ck} -90 -26 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
L 4 100 0 120 0 {}
T {outp} 90 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 100 20 120 20 {}
T {outn} 90 14 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VDDQ dir=inout}
L 4 -100 40 -120 40 {}
T {VDDQ} -90 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VSS dir=inout}
L 4 -100 60 -120 60 {}
T {VSS} -90 54 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.2 0.2 {}
