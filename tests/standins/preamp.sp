.subckt preamp inp inn ib outp outn VDDQ VSS
rdiode ib VSS 35k
bp up VSS V = 1.2 + 0.3 * tanh(10 * v(inp,inn))
bn un VSS V = 1.2 - 0.3 * tanh(10 * v(inp,inn))
rp up outp 1k
rn un outn 1k
cp outp VSS 113f
cn outn VSS 113f
.ends
