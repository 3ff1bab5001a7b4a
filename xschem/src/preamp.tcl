port inp in
port inn in
port ib in
port outp out
port outn out
port VDDQ io
port VSS io
rail VDDQ VSS

# loads
res R1 {P VDDQ M outn B VSS} {W 2.85 L 8.5}
res R2 {P VDDQ M outp B VSS} {W 2.85 L 8.5}
note {R1 R2} "1.1 kohm sets gain and common mode with the tail, same poly as bias_gen R2"
note {R1 R2} "res_high_po has no voltage term, so no false operating point at large voltage"
wire_cap cw_outn {p outn m VSS} 5f
wire_cap cw_outp {p outp m VSS} 5f
note {cw_outn cw_outp} "route to the next stage"

# input pair
nmos M1 {D outn G inp S tail B VSS} {model nfet_01v8_lvt W 16 L 0.15 nf 4}
nmos M2 {D outp G inn S tail B VSS} {model nfet_01v8_lvt W 16 L 0.15 nf 4}
note {M1 M2} "small and short, so the common source follows a falling pad"

# cascoded tail
nmos Mcas {D tail G ib S source B VSS} {W 19.32 L 0.25 nf 4}
note {Mcas} "46 times Mrc, keeps the mirror's drain off the common source"
nmos M4 {D source G ib S VSS B VSS} {W 2 L 0.5 mult 46}
note {M4} "46 units of M3 give the tail current"
nmos Mrc {D ib G ib S reference B VSS} {W 0.42 L 0.25}
note {Mrc} "weak top device holds M3 near the edge of triode, so M4 works with the tail as low as 0.3 V"
nmos M3 {D reference G ib S VSS B VSS} {W 2 L 0.5}
note {M3} "unit of the tail mirror"
