.subckt rx_dq pad odt_en odt_code[4] odt_code[3] odt_code[2] odt_code[1] odt_code[0] vref_code[4] vref_code[3] vref_code[2] vref_code[1] vref_code[0] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] coarse[1] coarse[0] ib_pre ib_line clk clkb ck250 rst_n q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] VDDQ VSS
xpad pad core VDDQ VSS esd_pad $ DQ pad
xodt odt_en odt_code[4] odt_code[3] odt_code[2] odt_code[1] odt_code[0] core VDDQ VSS odt $ 60 ohm to VDDQ
xvref vref_code[4] vref_code[3] vref_code[2] vref_code[1] vref_code[0] vref VDDQ VSS vref_dac $ middle of the pod swing
xsec core gate VDDQ VSS esd_sec $ secondary esd at the preamp gate
xpre gate vref ib_pre pre_p pre_n VDDQ VSS preamp $ pad against vref
xline pre_p pre_n fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] coarse[1] coarse[0] ib_line line_p line_n VDDQ VSS deskew_line $ per-bit deskew
xbuf line_p line_n data_p data_n VDDQ VSS data_buf_pair $ matched to the strobe clkbuf
xeven data_p data_n clk even_p even_n VDDQ VSS strongarm $ even bits on clk
xodd data_p data_n clkb odd_p odd_n VDDQ VSS strongarm $ odd bits on clkb
xdes even_p odd_p clk clkb ck250 rst_n q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] VDDQ VSS deser8 $ 1:8 on the strobe ck250
.ends
