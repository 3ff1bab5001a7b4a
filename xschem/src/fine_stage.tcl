port inp in
port inn in
port bias in
port vswing in
port outp out
port outn out
port VDDQ io
port VSS io
rail VDDQ VSS

nmos Mip {D outn G inp S tail B VSS} {W 12 L 0.15}
nmos Min {D outp G inn S tail B VSS} {W 12 L 0.15}
note {Mip Min} "wide enough to switch the tail fully on the code-0 swing at ff"
nmos Mtail {D tail G bias S VSS B VSS} {W 4.8 L 1 mult 2}
note {Mtail} "fixed slew current, six times the bias diode"
pmos Mlp {S VDDQ G vswing D outp B VDDQ} {model pfet_01v8_lvt W 12 L 0.35}
pmos Mln {S VDDQ G vswing D outn B VDDQ} {model pfet_01v8_lvt W 12 L 0.35}
note {Mlp Mln} "triode trim of the load, set by the replica; nearly off at the top code"
res Rlp {P VDDQ M outp B VSS} {W 1 L 13}
res Rln {P VDDQ M outn B VSS} {W 1 L 13}
note {Rlp Rln} "poly sets the top-code load, so the slowest edge settles on an RC"
wire_cap cw_outp {p outp m VSS} 4f
wire_cap cw_outn {p outn m VSS} 4f
note {cw_outp cw_outn} "estimated wire to the next stage"
