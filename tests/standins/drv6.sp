.subckt drv6 din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pad VDDQ VSS
vpu_code4 pu_code[4] pu_code4_n 0
vpu_code3 pu_code[3] pu_code3_n 0
vpu_code2 pu_code[2] pu_code2_n 0
vpu_code1 pu_code[1] pu_code1_n 0
vpu_code0 pu_code[0] pu_code0_n 0
vpd_code4 pd_code[4] pd_code4_n 0
vpd_code3 pd_code[3] pd_code3_n 0
vpd_code2 pd_code[2] pd_code2_n 0
vpd_code1 pd_code[1] pd_code1_n 0
vpd_code0 pd_code[0] pd_code0_n 0
bs s VSS V = 0.5 * v(VDDQ,VSS) * (1 + tanh(20 * (v(din,VSS) - 0.5 * v(VDDQ,VSS))))
rs s slow 1k
cs slow VSS 40f
bd drive VSS V = v(slow,VSS)
rout drive pad 40
cpad pad VSS 100f
cdin din VSS 20f
.ends
