.subckt esd_pad pad core VDDQ VSS
rcore pad core 1
cpad pad VSS 150f
.ends
