v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=clk dir=in}
L 4 -100 -50 -120 -50 {}
T {clk} -90 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=clkb dir=in}
L 4 -100 -30 -120 -30 {}
T {clkb} -90 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=rst_n dir=in}
L 4 -100 -10 -120 -10 {}
T {rst_n} -90 -16 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=ck250 dir=out}
L 4 100 10 120 10 {}
T {ck250} 90 4 0 1 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VDDQ dir=inout}
L 4 -100 30 -120 30 {}
T {VDDQ} -90 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VSS dir=inout}
L 4 -100 50 -120 50 {}
T {VSS} -90 44 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} -60 75 0 0 0.2 0.2 {}
