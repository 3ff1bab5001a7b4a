v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=d_even dir=in}
L 4 -100 -80 -120 -80 {}
T {d_even} -90 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=d_odd dir=in}
L 4 -100 -60 -120 -60 {}
T {d_odd} -90 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=clk dir=in}
L 4 -100 -40 -120 -40 {}
T {clk} -90 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=clkb dir=in}
L 4 -100 -20 -120 -20 {}
T {clkb} -90 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ck250 dir=in}
L 4 -100 0 -120 0 {}
T {ck250} -90 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=rst_n dir=in}
L 4 -100 20 -120 20 {}
T {rst_n} -90 14 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=q[7:0] dir=out}
L 4 100 40 120 40 {}
T {q[7:0]} 90 34 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VDDQ dir=inout}
L 4 -100 60 -120 60 {}
T {VDDQ} -90 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VSS dir=inout}
L 4 -100 80 -120 80 {}
T {VSS} -90 74 0 0 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.25 0.25 {}
T {@name} -60 105 0 0 0.2 0.2 {}
