port a in
port y out
port VDDQ io
port VSS io
rail VDDQ VSS

pmos M1p {S VDDQ G a D mid B VDDQ} {W 4 L 0.15}
note {M1p} "sets the coarse step with M2"
nmos M1n {D mid G a S VSS B VSS} {model nfet_01v8_lvt W 1.6 L 0.15}
pmos M2p {S VDDQ G mid D y B VDDQ} {W 8 L 0.15 nf 2}
note {M2p} "drives the next buffer and a mux input"
nmos M2n {D y G mid S VSS B VSS} {model nfet_01v8_lvt W 3.2 L 0.15}
wire_cap cw_mid {p mid m VSS} 1f
note {cw_mid} "estimated wire between the inverters"
