.subckt rx_dqs pad_t pad_c odt_en odt_code[4] odt_code[3] odt_code[2] odt_code[1] odt_code[0] ib_pre ib_line rst_n clk clkb ck250 VDDQ VSS
xpad_t pad_t core_t VDDQ VSS esd_pad $ DQS_t pad
xpad_c pad_c core_c VDDQ VSS esd_pad $ DQS_c pad
xodt_t odt_en odt_code[4] odt_code[3] odt_code[2] odt_code[1] odt_code[0] core_t VDDQ VSS odt $ 60 ohm to VDDQ
xodt_c odt_en odt_code[4] odt_code[3] odt_code[2] odt_code[1] odt_code[0] core_c VDDQ VSS odt $ 60 ohm to VDDQ
xsec_t core_t gate_t VDDQ VSS esd_sec $ same stage as the dq
xsec_c core_c gate_c VDDQ VSS esd_sec $ same stage as the dq
xpre gate_t gate_c ib_pre pre_p pre_n VDDQ VSS preamp $ DQS_t against DQS_c
xdelay pre_p pre_n ib_line delay_p delay_n VDDQ VSS strobe_delay $ line held at mid code
xtree delay_p delay_n rst_n clk clkb ck250 VDDQ VSS strobe_tree $ byte clock spine, this DQ at the far end
.ends
