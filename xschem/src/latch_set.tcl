port d in
port ck in
port ckb in
port rst_n in
port qb out
port VDDQ io
port VSS io
rail VDDQ VSS

# input gate
nmos Mtn {D x G ck S d B VSS} {W 0.42 L 0.15}
pmos Mtp {S d G ckb D x B VDDQ} {W 0.42 L 0.15}
note {Mtn Mtp} "minimum, light data load"

# nand with reset
nmos Mna {D qb G x S stack B VSS} {W 0.64 L 0.15}
nmos Mnb {D stack G rst_n S VSS B VSS} {W 0.64 L 0.15}
pmos Mpa {S VDDQ G x D qb B VDDQ} {W 0.42 L 0.15}
pmos Mpb {S VDDQ G rst_n D qb B VDDQ} {W 0.42 L 0.15}
note {Mna Mnb Mpa Mpb} "series nmos widened, reset holds qb high"

# keeper
nmos Mkn {D fb G qb S VSS B VSS} {W 0.42 L 0.15}
pmos Mkp {S VDDQ G qb D fb B VDDQ} {W 0.42 L 0.15}
note {Mkn Mkp} "weak keeper, minimum"
nmos Mhn {D x G ckb S fb B VSS} {W 0.42 L 0.15}
pmos Mhp {S fb G ck D x B VDDQ} {W 0.42 L 0.15}
note {Mhn Mhp} "keeper switch, minimum"
