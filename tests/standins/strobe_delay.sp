.subckt strobe_delay inp inn ib outp outn VDDQ VSS
xline inp inn VDDQ VDDQ VDDQ VDDQ VDDQ VDDQ VSS VDDQ ib outp outn VDDQ VSS deskew_line
.ends
