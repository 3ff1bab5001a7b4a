.subckt data_buf_pair a ab y yb VDDQ VSS

xtrue a y VDDQ VSS databuf $ to inp of both samplers
xcomp ab yb VDDQ VSS databuf $ to inn of both samplers
cw_y y VSS 6f $ 30 um route to the two samplers
cw_yb yb VSS 6f $ 30 um route to the two samplers
.ends
