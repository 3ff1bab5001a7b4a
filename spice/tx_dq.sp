.subckt tx_dq d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] i ib q qb rst_n pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] ck250 pad VDDQ VSS
xser d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] i ib q qb rst_n ck250 din VDDQ VSS ser8 $ 8:1 at 2 Gb/s
xdrv din pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pd_code[4] pd_code[3] pd_code[2] pd_code[1] pd_code[0] core VDDQ VSS drv6 $ 40 ohm pod driver
xpad pad core VDDQ VSS esd_pad $ driver sits on the protected side
.ends
