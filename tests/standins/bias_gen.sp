.subckt bias_gen pd ib_pre_dq ib_pre_dqs ib_line_dq ib_line_dqs VDDQ VSS
b1 VDDQ ib_pre_dq I = 20u * (1 - u(v(pd,VSS) - 0.9))
b2 VDDQ ib_pre_dqs I = 20u * (1 - u(v(pd,VSS) - 0.9))
b3 VDDQ ib_line_dq I = 20u * (1 - u(v(pd,VSS) - 0.9))
b4 VDDQ ib_line_dqs I = 20u * (1 - u(v(pd,VSS) - 0.9))
.ends
