port VDDQ io
port VSS io
rail VDDQ VSS

# trigger
res R1 {P VDDQ M trigger B VSS} {model res_xhigh_po W 0.69 L 16}
mim C1 {c0 trigger c1 VSS} {W 32 L 32}
note {R1 C1} "50 kohm and 2 pF, about 100 ns, so an HBM edge of a few ns fires the clamp and a 1 us supply ramp leaves trigger within 0.2 V of VDDQ"

# hold stage
pmos M1 {S VDDQ G trigger D stage1 B VDDQ} {W 16 L 0.15}
nmos M2 {D stage1 G trigger S VSS B VSS} {W 0.42 L 10}
mim Chold {c0 stage1 c1 VSS} {W 10 L 10}
note {M1 M2 Chold} "strong M1 sets stage1 within a nanosecond of a fast edge, weak M2 lets Chold fall over some hundred ns, so the clamp holds through the event's decay after trigger recovers"
note {M1 M2 Chold} "stage1 starts low on a supply ramp and M1 stays off, so the hold never sets there"

# drivers
pmos M3 {S VDDQ G stage1 D stage2 B VDDQ} {W 8 L 0.15}
nmos M4 {D stage2 G stage1 S VSS B VSS} {W 4 L 0.15}
pmos M5 {S VDDQ G stage2 D gate B VDDQ} {W 96 L 0.15 nf 8}
nmos M6 {D gate G stage2 S VSS B VSS} {W 24 L 0.15 nf 2}
note {M3 M4} "small, loads stage1 little against Chold"
note {M5 M6} "charge the bigFET gate, about 6 pF, in a few ns"

# bigFET
nmos M7 {D VDDQ G gate S VSS B VSS} {W 3840 L 0.18 nf 192}
note {M7} "3840 um holds VDDQ near 1.5 V at the 1.3 A peak of a 2 kV HBM event, L 0.18 keeps its leakage down"
