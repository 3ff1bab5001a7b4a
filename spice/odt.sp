.subckt odt en pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pad VDDQ VSS

xpre en pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] VSS VSS VSS VSS VSS
+ pg_5 pg_4 pg_3 pg_2 pg_1 pg_0 ng_5 ng_4 ng_3 ng_2 ng_1 ng_0 VDDQ VSS drv_pre $ one gate set for all four legs, en is static
xleg pg_5 pg_4 pg_3 pg_2 pg_1 pg_0 pad VDDQ VSS pu_leg m=4 $ 240 ohm, four make 60, one instance of four identical legs

cw_pad pad VSS 12f $ pad bus joining four legs
.ends odt
