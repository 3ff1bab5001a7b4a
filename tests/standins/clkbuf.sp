.subckt clkbuf a y VDDQ VSS
bs s VSS V = 0.5 * v(VDDQ,VSS) * (1 + tanh(20 * (v(a,VSS) - 0.5 * v(VDDQ,VSS))))
rs s y 100
cy y VSS 150f
.ends
