.subckt odt en pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pad VDDQ VSS
vpu_code4 pu_code[4] pu_code4_n 0
vpu_code3 pu_code[3] pu_code3_n 0
vpu_code2 pu_code[2] pu_code2_n 0
vpu_code1 pu_code[1] pu_code1_n 0
vpu_code0 pu_code[0] pu_code0_n 0
bterm pad VDDQ I = v(pad,VDDQ) * u(v(en,VSS) - 0.9) / 60
cpad pad VSS 50f
.ends
