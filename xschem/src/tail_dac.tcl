bus_port code 5 0 in
port ib io
port iswing out
port bias out
port vswing out
port VDDQ io
port VSS io
rail VDDQ VSS

# v over r reference
res Rtop {P VDDQ M half B VSS} {W 1 L 60}
res Rbot {P half M VSS B VSS} {W 1 L 60}
note {Rtop Rbot} "half of VDDQ; ratio only"
res Rvr {P vr M VSS B VSS} {W 1 L 36}
note {Rvr} "the loads' poly, so the unit current is VDDQ/2 over it"
nmos Mib {D ib G ib S VSS B VSS} {W 2 L 2}
nmos Mvt {D vtail G ib S VSS B VSS} {W 2 L 2}
note {Mib Mvt} "ib diode and the amplifier's tail"
nmos Mva {D vmir G vr S vtail B VSS} {W 2 L 2}
nmos Mvb {D vgate G half S vtail B VSS} {W 2 L 2}
pmos Mvma {S VDDQ G vmir D vmir B VDDQ} {W 2 L 2}
pmos Mvmb {S VDDQ G vmir D vgate B VDDQ} {W 2 L 2}
note {Mva Mvb Mvma Mvmb} "slow amplifier, long devices for low offset"
pmos Mvr {S VDDQ G vgate D vr B VDDQ} {W 4 L 1}
pmos Mvunit {S VDDQ G vgate D nref B VDDQ} {W 4 L 1}
pmos Mvbias {S VDDQ G vgate D bias B VDDQ} {W 2 L 1}
note {Mvr Mvunit Mvbias} "mirror of the reference current; bias diode takes half"
mim Cvr {c0 VDDQ c1 vgate} {W 20 L 20}
note {Cvr} "dominant pole of the reference loop"

# dac
nmos Mdio {D nref G nref S VSS B VSS} {W 2 L 4 mult 40}
nmos Mbase {D iswing G nref S VSS B VSS} {W 2 L 4 mult 40}
note {Mdio Mbase} "forty units make the reference; the base sets the code-0 swing"
foreach bit {0 1 2 3 4 5} {
    nmos Mbit$bit [list D src$bit G nref S VSS B VSS] [list W 2 L 4 mult [expr {1 << $bit}]]
}
note {Mbit0 Mbit1 Mbit2 Mbit3 Mbit4 Mbit5} "binary weights of one unit"
foreach bit {0 1 2 3 4 5} {
    nmos Mon$bit [list D iswing G code\[$bit\] S src$bit B VSS] {W 1 L 0.15}
    nmos Moff$bit [list D VDDQ G codeb$bit S src$bit B VSS] {W 1 L 0.15}
    pmos Minvp$bit [list S VDDQ G code\[$bit\] D codeb$bit B VDDQ] {W 0.84 L 0.15}
    nmos Minvn$bit [list D codeb$bit G code\[$bit\] S VSS B VSS] {W 0.42 L 0.15}
}
note {Mon0 Moff0 Mon5 Moff5} "steering and dump switches alike, each bit"
note {Minvp0 Minvn0 Minvp5 Minvn5} "minimum inverters for the dump switches"
res Rref {P VDDQ M iswing B VSS} {W 1 L 12.6}
note {Rref} "same poly and width as the loads"
wire_cap cw_iswing {p iswing m VSS} 3f

# tail bias
nmos Mndio {D bias G bias S VSS B VSS} {W 1.6 L 1}
note {Mndio} "bias diode of the fine and restore tails"

# swing replica
pmos Mrload {S VDDQ G vswing D rep B VDDQ} {model pfet_01v8_lvt W 12 L 0.35}
res Rrload {P VDDQ M rep B VSS} {W 1 L 13}
nmos Mrin {D rep G VDDQ S reptail B VSS} {W 12 L 0.15}
nmos Mrtail {D reptail G bias S VSS B VSS} {W 4.8 L 1 mult 2}
note {Mrload Rrload Mrin Mrtail} "one fine stage side, fully switched"
nmos Mfrep {D VDDQ G rep S repls B VSS} {model nfet_01v8_lvt W 2 L 0.5}
nmos Mfref {D VDDQ G iswing S refls B VSS} {model nfet_01v8_lvt W 2 L 0.5}
nmos Msrep {D repls G bias S VSS B VSS} {W 1.6 L 1}
nmos Msref {D refls G bias S VSS B VSS} {W 1.6 L 1}
note {Mfrep Mfref Msrep Msref} "level shifters, so the amplifier's output reaches down to the code-0 gate voltage"
nmos Mot {D otail G ib S VSS B VSS} {W 2 L 2}
nmos Moa {D omir G repls S otail B VSS} {W 4 L 0.5}
nmos Mob {D vswing G refls S otail B VSS} {W 4 L 0.5}
pmos Mma {S VDDQ G omir D omir B VDDQ} {W 2 L 1}
pmos Mmb {S VDDQ G omir D vswing B VDDQ} {W 2 L 1}
note {Mot Moa Mob Mma Mmb} "replica amplifier"
mim Ccomp {c0 vswing c1 VSS} {W 20 L 20}
note {Ccomp} "dominant pole of the replica loop"
