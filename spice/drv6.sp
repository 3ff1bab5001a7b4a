.subckt drv6 din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pad VDDQ VSS

* six identical segments share din, codes and pad, so each simulates as one instance with m=6
xpre din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pg_5 pg_4 pg_3 pg_2 pg_1 pg_0 ng_5 ng_4 ng_3 ng_2 ng_1 ng_0 VDDQ VSS drv_pre m=6 $ one gate set a segment keeps slew code independent
xpu pg_5 pg_4 pg_3 pg_2 pg_1 pg_0 pad VDDQ VSS pu_leg m=6 $ 240 ohm, six make 40
xpd ng_5 ng_4 ng_3 ng_2 ng_1 ng_0 pad VDDQ VSS pd_leg m=6 $ 240 ohm, six make 40

cw_din din VSS 8f $ din spine across six segments
cw_pad pad VSS 20f $ pad bus joining six legs
.ends drv6
