.subckt lane ck2g_p ck2g_n tx_rst_n d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] tx_ck250 phase_sel strobe_en
+ pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ odt_en odt_code[4] odt_code[3] odt_code[2] odt_code[1] odt_code[0] vref_code[4] vref_code[3] vref_code[2] vref_code[1] vref_code[0]
+ fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] coarse[1] coarse[0] bias_pd rx_rst_n q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] rx_ck250
+ nb1_din nb2_din vddq_clk vddq_txdq vddq_txdqs vddq_rxdq vddq_rxdqs vddq_nb VSS params: dq_extra_ps=0

* transmit chiplet
xclk ck2g_p ck2g_n tx_rst_n i ib q qb vddq_clk VSS clkdiv_iq $ byte i and q clocks
xtxdq d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] i ib q qb tx_rst_n pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] tx_ck250 dq_tx vddq_txdq VSS tx_dq $ dq under test
xtxdqs i ib q qb phase_sel strobe_en dqs_t_tx dqs_c_tx vddq_txdqs VSS tx_dqs $ forwarded strobe
xclamp_tx vddq_txdqs VSS rail_clamp $ byte VDDQ to VSS clamp

* neighbours
xnb1 nb1_din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] nb1_core vddq_nb VSS drv6 $ same driver as the dq
xnb1_tx nb1_tx nb1_core vddq_nb VSS esd_pad $ neighbour pad, near end
xnb2 nb2_din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] nb2_core vddq_nb VSS drv6 $ same driver as the dq
xnb2_tx nb2_tx nb2_core vddq_nb VSS esd_pad $ neighbour pad, near end

* package
xdq nb1_tx dq_tx nb2_tx nb1_rx dq_rx nb2_rx VSS dq_bundle extra_ps={dq_extra_ps} $ dq between its two neighbours
xdqs dqs_t_tx dqs_c_tx dqs_t_rx dqs_c_rx VSS dqs_pair $ strobe pair

* neighbour terminations
xnb1_rx nb1_rx nb1_term vddq_nb VSS esd_pad $ neighbour pad, far end
xnb1_odt odt_en odt_code[4] odt_code[3] odt_code[2] odt_code[1] odt_code[0] nb1_term vddq_nb VSS odt $ same odt as the dq
xnb2_rx nb2_rx nb2_term vddq_nb VSS esd_pad $ neighbour pad, far end
xnb2_odt odt_en odt_code[4] odt_code[3] odt_code[2] odt_code[1] odt_code[0] nb2_term vddq_nb VSS odt $ same odt as the dq

* receive chiplet
xbias bias_pd ib_pre_dq ib_pre_dqs ib_line_dq ib_line_dqs vddq_rxdqs VSS bias_gen $ byte bias
xclamp vddq_rxdqs VSS rail_clamp $ byte VDDQ to VSS clamp
xrxdq dq_rx odt_en odt_code[4] odt_code[3] odt_code[2] odt_code[1] odt_code[0] vref_code[4] vref_code[3] vref_code[2] vref_code[1] vref_code[0]
+ fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] coarse[1] coarse[0] ib_pre_dq ib_line_dq clk clkb rx_ck250 rx_rst_n
+ q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] vddq_rxdq VSS rx_dq $ dq under test
xrxdqs dqs_t_rx dqs_c_rx odt_en odt_code[4] odt_code[3] odt_code[2] odt_code[1] odt_code[0] ib_pre_dqs ib_line_dqs rx_rst_n
+ clk clkb rx_ck250 vddq_rxdqs VSS rx_dqs $ strobe receiver and byte clock
.ends
