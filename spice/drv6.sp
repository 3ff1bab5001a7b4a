.subckt drv6 din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pad VDDQ VSS

xpre0 din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pg0_5 pg0_4 pg0_3 pg0_2 pg0_1 pg0_0 ng0_5 ng0_4 ng0_3 ng0_2 ng0_1 ng0_0 VDDQ VSS drv_pre $ one gate set a segment keeps slew code independent
xpu0 pg0_5 pg0_4 pg0_3 pg0_2 pg0_1 pg0_0 pad VDDQ VSS pu_leg $ 240 ohm, six make 40
xpd0 ng0_5 ng0_4 ng0_3 ng0_2 ng0_1 ng0_0 pad VDDQ VSS pd_leg $ 240 ohm, six make 40

xpre1 din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pg1_5 pg1_4 pg1_3 pg1_2 pg1_1 pg1_0 ng1_5 ng1_4 ng1_3 ng1_2 ng1_1 ng1_0 VDDQ VSS drv_pre $ one gate set a segment keeps slew code independent
xpu1 pg1_5 pg1_4 pg1_3 pg1_2 pg1_1 pg1_0 pad VDDQ VSS pu_leg $ 240 ohm, six make 40
xpd1 ng1_5 ng1_4 ng1_3 ng1_2 ng1_1 ng1_0 pad VDDQ VSS pd_leg $ 240 ohm, six make 40

xpre2 din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pg2_5 pg2_4 pg2_3 pg2_2 pg2_1 pg2_0 ng2_5 ng2_4 ng2_3 ng2_2 ng2_1 ng2_0 VDDQ VSS drv_pre $ one gate set a segment keeps slew code independent
xpu2 pg2_5 pg2_4 pg2_3 pg2_2 pg2_1 pg2_0 pad VDDQ VSS pu_leg $ 240 ohm, six make 40
xpd2 ng2_5 ng2_4 ng2_3 ng2_2 ng2_1 ng2_0 pad VDDQ VSS pd_leg $ 240 ohm, six make 40

xpre3 din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pg3_5 pg3_4 pg3_3 pg3_2 pg3_1 pg3_0 ng3_5 ng3_4 ng3_3 ng3_2 ng3_1 ng3_0 VDDQ VSS drv_pre $ one gate set a segment keeps slew code independent
xpu3 pg3_5 pg3_4 pg3_3 pg3_2 pg3_1 pg3_0 pad VDDQ VSS pu_leg $ 240 ohm, six make 40
xpd3 ng3_5 ng3_4 ng3_3 ng3_2 ng3_1 ng3_0 pad VDDQ VSS pd_leg $ 240 ohm, six make 40

xpre4 din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pg4_5 pg4_4 pg4_3 pg4_2 pg4_1 pg4_0 ng4_5 ng4_4 ng4_3 ng4_2 ng4_1 ng4_0 VDDQ VSS drv_pre $ one gate set a segment keeps slew code independent
xpu4 pg4_5 pg4_4 pg4_3 pg4_2 pg4_1 pg4_0 pad VDDQ VSS pu_leg $ 240 ohm, six make 40
xpd4 ng4_5 ng4_4 ng4_3 ng4_2 ng4_1 ng4_0 pad VDDQ VSS pd_leg $ 240 ohm, six make 40

xpre5 din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] pg5_5 pg5_4 pg5_3 pg5_2 pg5_1 pg5_0 ng5_5 ng5_4 ng5_3 ng5_2 ng5_1 ng5_0 VDDQ VSS drv_pre $ one gate set a segment keeps slew code independent
xpu5 pg5_5 pg5_4 pg5_3 pg5_2 pg5_1 pg5_0 pad VDDQ VSS pu_leg $ 240 ohm, six make 40
xpd5 ng5_5 ng5_4 ng5_3 ng5_2 ng5_1 ng5_0 pad VDDQ VSS pd_leg $ 240 ohm, six make 40

cw_din din VSS 8f $ din spine across six segments
cw_pad pad VSS 20f $ pad bus joining six legs
.ends drv6
