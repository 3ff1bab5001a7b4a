port d in
port ck in
port ckb in
port rst in
port qb out
port VDDQ io
port VSS io
rail VDDQ VSS

# input gate
nmos Mtn {D x G ck S d B VSS} {W 0.42 L 0.15}
pmos Mtp {S d G ckb D x B VDDQ} {W 0.42 L 0.15}
note {Mtn Mtp} "minimum, drives one gate pair"

# nor with reset
nmos Mna {D qb G x S VSS B VSS} {W 0.64 L 0.15}
nmos Mnb {D qb G rst S VSS B VSS} {W 0.64 L 0.15}
pmos Mpa {S stack G x D qb B VDDQ} {W 1.5 L 0.15}
pmos Mpb {S VDDQ G rst D stack B VDDQ} {W 1.5 L 0.15}
note {Mna Mnb Mpa Mpb} "wide series pmos, reset holds qb low"

# keeper
nmos Mkn {D fb G qb S VSS B VSS} {W 0.42 L 0.15}
pmos Mkp {S VDDQ G qb D fb B VDDQ} {W 0.42 L 0.15}
note {Mkn Mkp} "weak keeper, minimum"
nmos Mhn {D x G ckb S fb B VSS} {W 0.42 L 0.15}
pmos Mhp {S fb G ck D x B VDDQ} {W 0.42 L 0.15}
note {Mhn Mhp} "keeper switch, minimum"
