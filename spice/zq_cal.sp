.subckt zq_cal zq pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pu_half pd_half ck swap cmp_pu_p cmp_pu_n cmp_pd_p cmp_pd_n VDDQ VSS

* pull-up replica against the bench resistor at zq
* two half legs make the replica, and the half select moves one of them to
* the next code, so the node sits halfway between two codes in conductance
xpre_zq VDDQ pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] VSS VSS VSS VSS VSS
+ pgz_5 pgz_4 pgz_3 pgz_2 pgz_1 pgz_0 ngz_5 ngz_4 ngz_3 ngz_2 ngz_1 ngz_0 VDDQ VSS drv_pre $ held high, so its gates match a driver segment
xpu_zq pgz_5 pgz_4 pgz_3 pgz_2 pgz_1 pgz_0 zq VDDQ VSS pu_half
xnext_zq pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pu_half
+ puz_4 puz_3 puz_2 puz_1 puz_0 puz_b_4 puz_b_3 puz_b_2 puz_b_1 puz_b_0 VDDQ VSS zq_next
xpu_zq_next puz_b_4 puz_b_3 puz_b_2 puz_b_1 puz_b_0 VSS zq VDDQ VSS pu_half $ gates at the rails like a pre-driver's, base always on

* pull-down replica against a second pull-up replica at the same code
* the logic holds pu_half low in the pull-down loop, so both halves share one gate set
xpre_up VDDQ pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] VSS VSS VSS VSS VSS
+ pgu_5 pgu_4 pgu_3 pgu_2 pgu_1 pgu_0 ngu_5 ngu_4 ngu_3 ngu_2 ngu_1 ngu_0 VDDQ VSS drv_pre
xpu_up pgu_5 pgu_4 pgu_3 pgu_2 pgu_1 pgu_0 npd VDDQ VSS pu_half m=2 $ two halves, drawn like the first replica's
xpre_dn VSS VSS VSS VSS VSS VSS pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0]
+ pgd_5 pgd_4 pgd_3 pgd_2 pgd_1 pgd_0 ngd_5 ngd_4 ngd_3 ngd_2 ngd_1 ngd_0 VDDQ VSS drv_pre $ held low
xpd_dn ngd_5 ngd_4 ngd_3 ngd_2 ngd_1 ngd_0 npd VDDQ VSS pd_half
xnext_dn pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pd_half
+ pdn_4 pdn_3 pdn_2 pdn_1 pdn_0 pdn_b_4 pdn_b_3 pdn_b_2 pdn_b_1 pdn_b_0 VDDQ VSS zq_next
xpd_dn_next pdn_4 pdn_3 pdn_2 pdn_1 pdn_0 VDDQ npd VDDQ VSS pd_half

* vddq/2, one divider a comparator
xrtop_pu VDDQ vref_pu VSS sky130_fd_pr__res_high_po w=2 l=20 mult=2 m=2 $ large, since the swap does not cancel the divider's error
xrbot_pu vref_pu VSS VSS sky130_fd_pr__res_high_po w=2 l=20 mult=2 m=2
xcref_pu vref_pu VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mf=1 m=1 $ about 2 pF against the comparator's kickback
xrtop_pd VDDQ vref_pd VSS sky130_fd_pr__res_high_po w=2 l=20 mult=2 m=2
xrbot_pd vref_pd VSS VSS sky130_fd_pr__res_high_po w=2 l=20 mult=2 m=2
xcref_pd vref_pd VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mf=1 m=1

* each replica node reaches its comparator through the divider's source
* resistance and cap, so the kickback dips both inputs alike
xrzq zq zq_f VSS sky130_fd_pr__res_high_po w=2 l=20 mult=4 m=4 $ two divider halves in parallel
xczq zq_f VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mf=1 m=1
xrnpd npd npd_f VSS sky130_fd_pr__res_high_po w=2 l=20 mult=4 m=4
xcnpd npd_f VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mf=1 m=1

* the p output is high for a replica node above vddq/2 with swap low, and
* the logic undoes the swap
xcmp_pu zq_f vref_pu swap ck cmp_pu_p cmp_pu_n VDDQ VSS zq_cmp
xcmp_pd npd_f vref_pd swap ck cmp_pd_p cmp_pd_n VDDQ VSS zq_cmp

cw_zq zq VSS 10f $ pad to replica and comparator
cw_npd npd VSS 5f
cw_vref_pu vref_pu VSS 5f
cw_vref_pd vref_pd VSS 5f
.ends zq_cal
