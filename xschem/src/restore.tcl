port inp in
port inn in
port bias in
port outp out
port outn out
port VDDQ io
port VSS io
rail VDDQ VSS

res Rcp {P VDDQ M cp B VSS} {W 1 L 11}
note {Rcp} "about 0.35 v swing, keeps the shifters high"
res Rcn {P VDDQ M cn B VSS} {W 1 L 11}
nmos Mcip {D cn G inp S ctail B VSS} {W 3 L 0.15}
note {Mcip Mcin} "matched input pair"
nmos Mcin {D cp G inn S ctail B VSS} {W 3 L 0.15}
nmos Mctail {D ctail G bias S VSS B VSS} {W 8 L 1}
note {Mctail} "input tail from the line bias"
nmos Mfp {D VDDQ G cp S fp B VSS} {model nfet_01v8_lvt W 10 L 0.15}
note {Mfp Mfn} "wide followers, small shift"
nmos Mfn {D VDDQ G cn S fn B VSS} {model nfet_01v8_lvt W 10 L 0.15}
nmos Msp {D fp G bias S VSS B VSS} {W 8 L 1}
note {Msp Msn} "follower sinks, fast falling edge"
nmos Msn {D fn G bias S VSS B VSS} {W 8 L 1}
nmos Map {D amir G fp S atail B VSS} {model nfet_01v8_lvt W 4 L 0.15}
note {Map} "low threshold, low common mode"
nmos Man {D ya G fn S atail B VSS} {model nfet_01v8_lvt W 4 L 0.15}
pmos Mamd {S VDDQ G amir D amir B VDDQ} {W 3 L 0.15}
note {Mamd} "mirror, fast enough for 1 ghz"
pmos Mamo {S VDDQ G amir D ya B VDDQ} {W 3 L 0.15}
nmos Matail {D atail G bias S VSS B VSS} {W 12 L 1}
nmos Mabd {D amir G bias S VSS B VSS} {W 1.6 L 1}
nmos Mabo {D ya G bias S VSS B VSS} {W 1.6 L 1}
note {Matail} "150 ua amplifier tail"
nmos Mbp {D bmir G fn S btail B VSS} {model nfet_01v8_lvt W 4 L 0.15}
note {Mbp} "twin of the other amplifier"
nmos Mbn {D yb G fp S btail B VSS} {model nfet_01v8_lvt W 4 L 0.15}
pmos Mbmd {S VDDQ G bmir D bmir B VDDQ} {W 3 L 0.15}
pmos Mbmo {S VDDQ G bmir D yb B VDDQ} {W 3 L 0.15}
nmos Mbtail {D btail G bias S VSS B VSS} {W 12 L 1}
nmos Mbbd {D bmir G bias S VSS B VSS} {W 1.6 L 1}
nmos Mbbo {D yb G bias S VSS B VSS} {W 1.6 L 1}
pmos Mzap {S VDDQ G ya D za B VDDQ} {W 4 L 0.15}
note {Mzap} "balanced rise and fall"
nmos Mzan {D za G ya S VSS B VSS} {W 1.2 L 0.15}
pmos Mzbp {S VDDQ G yb D zb B VDDQ} {W 4 L 0.15}
nmos Mzbn {D zb G yb S VSS B VSS} {W 1.2 L 0.15}
pmos Mkap {S VDDQ G za D zb B VDDQ} {W 0.84 L 0.15}
note {Mkap} "weak cross coupling, aligns edges"
nmos Mkan {D zb G za S VSS B VSS} {W 0.42 L 0.15}
pmos Mkbp {S VDDQ G zb D za B VDDQ} {W 0.84 L 0.15}
nmos Mkbn {D za G zb S VSS B VSS} {W 0.42 L 0.15}
pmos Moutpp {S VDDQ G za D outp B VDDQ} {W 4.8 L 0.15}
note {Moutpp} "drives a tap and a buffer"
nmos Moutpn {D outp G za S VSS B VSS} {W 1.5 L 0.15}
pmos Moutnp {S VDDQ G zb D outn B VDDQ} {W 4.8 L 0.15}
nmos Moutnn {D outn G zb S VSS B VSS} {W 1.5 L 0.15}
wire_cap cw_cp {p cp m VSS} 2f
wire_cap cw_cn {p cn m VSS} 2f
wire_cap cw_fp {p fp m VSS} 2f
wire_cap cw_fn {p fn m VSS} 2f
wire_cap cw_ya {p ya m VSS} 1f
wire_cap cw_yb {p yb m VSS} 1f
wire_cap cw_outp {p outp m VSS} 2f
wire_cap cw_outn {p outn m VSS} 2f
note {cw_cp cw_cn cw_fp cw_fn cw_ya cw_yb cw_outp cw_outn} "estimated wire on each internal and output net"
note {Mabd Mabo Mbbd Mbbo} "bleed that keeps each mirror diode on when its pair steers fully, with its twin at the output"
