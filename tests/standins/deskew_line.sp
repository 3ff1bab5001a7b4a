.subckt deskew_line inp inn fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] coarse[1] coarse[0] ib outp outn VDDQ VSS
vfine5 fine[5] fine5_n 0
vfine4 fine[4] fine4_n 0
vfine3 fine[3] fine3_n 0
vfine2 fine[2] fine2_n 0
vfine1 fine[1] fine1_n 0
vfine0 fine[0] fine0_n 0
vcoarse1 coarse[1] coarse1_n 0
vcoarse0 coarse[0] coarse0_n 0
.param c=100f
rdiode ib VSS 35k
bt target VSS V = 0.5 * v(VDDQ,VSS) * (1 + tanh(50 * v(inp,inn)))
bfine fine VSS V = 32 * u(v(fine5_n,VSS) - 0.9) + 16 * u(v(fine4_n,VSS) - 0.9) + 8 * u(v(fine3_n,VSS) - 0.9)
+ + 4 * u(v(fine2_n,VSS) - 0.9) + 2 * u(v(fine1_n,VSS) - 0.9) + u(v(fine0_n,VSS) - 0.9)
bcoarse coarse VSS V = 2 * u(v(coarse1_n,VSS) - 0.9) + u(v(coarse0_n,VSS) - 0.9)
* 1 ps a fine step and 55 ps a coarse step at 0.69 R C
bcharge x VSS I = (v(x,VSS) - v(target,VSS)) / (1449 + 14.5 * v(fine,VSS) + 797 * v(coarse,VSS))
cx x VSS {c}
rleak x VSS 1g
bop op VSS V = 0.5 * v(VDDQ,VSS) * (1 + tanh(40 * (v(x,VSS) - 0.5 * v(VDDQ,VSS))))
bon on VSS V = 0.5 * v(VDDQ,VSS) * (1 - tanh(40 * (v(x,VSS) - 0.5 * v(VDDQ,VSS))))
rp op outp 100
rn on outn 100
cp outp VSS 100f
cn outn VSS 100f
.ends
