bus_port a 3 0 in
bus_port s 1 0 in
port y out
port VDDQ io
port VSS io
rail VDDQ VSS

pmos Ms0bp {S VDDQ G s\[0\] D s0b B VDDQ} {W 1 L 0.15}
nmos Ms0bn {D s0b G s\[0\] S VSS B VSS} {W 0.42 L 0.15}
pmos Ms1bp {S VDDQ G s\[1\] D s1b B VDDQ} {W 1 L 0.15}
nmos Ms1bn {D s1b G s\[1\] S VSS B VSS} {W 0.42 L 0.15}
pmos Md0pa {S VDDQ G s\[1\] D dm0 B VDDQ} {W 1.68 L 0.15}
pmos Md0pb {S dm0 G s\[0\] D en0 B VDDQ} {W 1.68 L 0.15}
nmos Md0na {D en0 G s\[1\] S VSS B VSS} {W 0.42 L 0.15}
nmos Md0nb {D en0 G s\[0\] S VSS B VSS} {W 0.42 L 0.15}
pmos Me0p {S VDDQ G en0 D enb0 B VDDQ} {W 1 L 0.15}
nmos Me0n {D enb0 G en0 S VSS B VSS} {W 0.42 L 0.15}
pmos Md1pa {S VDDQ G s\[1\] D dm1 B VDDQ} {W 1.68 L 0.15}
pmos Md1pb {S dm1 G s0b D en1 B VDDQ} {W 1.68 L 0.15}
nmos Md1na {D en1 G s\[1\] S VSS B VSS} {W 0.42 L 0.15}
nmos Md1nb {D en1 G s0b S VSS B VSS} {W 0.42 L 0.15}
pmos Me1p {S VDDQ G en1 D enb1 B VDDQ} {W 1 L 0.15}
nmos Me1n {D enb1 G en1 S VSS B VSS} {W 0.42 L 0.15}
pmos Md2pa {S VDDQ G s1b D dm2 B VDDQ} {W 1.68 L 0.15}
pmos Md2pb {S dm2 G s\[0\] D en2 B VDDQ} {W 1.68 L 0.15}
nmos Md2na {D en2 G s1b S VSS B VSS} {W 0.42 L 0.15}
nmos Md2nb {D en2 G s\[0\] S VSS B VSS} {W 0.42 L 0.15}
pmos Me2p {S VDDQ G en2 D enb2 B VDDQ} {W 1 L 0.15}
nmos Me2n {D enb2 G en2 S VSS B VSS} {W 0.42 L 0.15}
pmos Md3pa {S VDDQ G s1b D dm3 B VDDQ} {W 1.68 L 0.15}
pmos Md3pb {S dm3 G s0b D en3 B VDDQ} {W 1.68 L 0.15}
nmos Md3na {D en3 G s1b S VSS B VSS} {W 0.42 L 0.15}
nmos Md3nb {D en3 G s0b S VSS B VSS} {W 0.42 L 0.15}
pmos Me3p {S VDDQ G en3 D enb3 B VDDQ} {W 1 L 0.15}
nmos Me3n {D enb3 G en3 S VSS B VSS} {W 0.42 L 0.15}
pmos Mb0p {S VDDQ G a\[0\] D ab0 B VDDQ} {W 2.2 L 0.15}
nmos Mb0n {D ab0 G a\[0\] S VSS B VSS} {W 0.65 L 0.15}
pmos Mt0pa {S VDDQ G ab0 D td0 B VDDQ} {W 4.5 L 0.15}
pmos Mt0pe {S td0 G enb0 D y B VDDQ} {W 4.5 L 0.15}
nmos Mt0ne {D y G en0 S td0 B VSS} {W 1.3 L 0.15}
nmos Mt0na {D td0 G ab0 S VSS B VSS} {W 1.3 L 0.15}
pmos Mb1p {S VDDQ G a\[1\] D ab1 B VDDQ} {W 2.2 L 0.15}
nmos Mb1n {D ab1 G a\[1\] S VSS B VSS} {W 0.65 L 0.15}
pmos Mt1pa {S VDDQ G ab1 D td1 B VDDQ} {W 4.5 L 0.15}
pmos Mt1pe {S td1 G enb1 D y B VDDQ} {W 4.5 L 0.15}
nmos Mt1ne {D y G en1 S td1 B VSS} {W 1.3 L 0.15}
nmos Mt1na {D td1 G ab1 S VSS B VSS} {W 1.3 L 0.15}
pmos Mb2p {S VDDQ G a\[2\] D ab2 B VDDQ} {W 2.2 L 0.15}
nmos Mb2n {D ab2 G a\[2\] S VSS B VSS} {W 0.65 L 0.15}
pmos Mt2pa {S VDDQ G ab2 D td2 B VDDQ} {W 4.5 L 0.15}
pmos Mt2pe {S td2 G enb2 D y B VDDQ} {W 4.5 L 0.15}
nmos Mt2ne {D y G en2 S td2 B VSS} {W 1.3 L 0.15}
nmos Mt2na {D td2 G ab2 S VSS B VSS} {W 1.3 L 0.15}
pmos Mb3p {S VDDQ G a\[3\] D ab3 B VDDQ} {W 2.2 L 0.15}
nmos Mb3n {D ab3 G a\[3\] S VSS B VSS} {W 0.65 L 0.15}
pmos Mt3pa {S VDDQ G ab3 D td3 B VDDQ} {W 4.5 L 0.15}
pmos Mt3pe {S td3 G enb3 D y B VDDQ} {W 4.5 L 0.15}
nmos Mt3ne {D y G en3 S td3 B VSS} {W 1.3 L 0.15}
nmos Mt3na {D td3 G ab3 S VSS B VSS} {W 1.3 L 0.15}

note {Ms0bp Ms0bn Ms1bp Ms1bn} "static select inverters, minimum"
note {Md0pa Md0pb Md0na Md0nb Md3pa Md3pb Md3na Md3nb} "static decode of each tap, minimum"
note {Me0p Me0n Me3p Me3n} "static enable inverters, minimum"
note {Mb0p Mb0n Mb3p Mb3n} "light tap load, same every tap"
note {Mt0pa Mt0na Mt3pa Mt3na} "inverter of each tap into its gate"
note {Mt0pe Mt0ne Mt3pe Mt3ne} "transmission gate to the output, so no node between the devices floats"
wire_cap cw_y {p y m VSS} 4f
note {cw_y} "estimated wire joining the four tristates"
wire_cap cw_en0 {p en0 m VSS} 1f
wire_cap cw_en1 {p en1 m VSS} 1f
wire_cap cw_en2 {p en2 m VSS} 1f
wire_cap cw_en3 {p en3 m VSS} 1f
note {cw_en0 cw_en1 cw_en2 cw_en3} "estimated enable wires"
