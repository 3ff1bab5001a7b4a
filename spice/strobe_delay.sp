.subckt strobe_delay inp inn ib outp outn VDDQ VSS

* tie code ties
xtiehi tie_hi VSS VDDQ VDDQ sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 $ minimum, holds static gates high
xtielo tie_lo VDDQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1 $ minimum, holds static gates low

* coarse 1, fine 27 from bench/review/tie_code.tcl on the path offsets at tt, ss and ff
xline inp inn tie_lo tie_hi tie_hi tie_lo tie_hi tie_hi tie_lo tie_hi ib outp outn VDDQ VSS deskew_line $ replica of the data line
.ends strobe_delay
