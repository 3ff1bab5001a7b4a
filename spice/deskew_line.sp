.subckt deskew_line inp inn fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] coarse[1] coarse[0] ib outp outn VDDQ VSS

* bias and swing
xdac fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] ib swing_ref bias vswing VDDQ VSS tail_dac $ 100 ua tails, swing 0.2 to 0.45 v

* fine delay
xfine1 inp inn bias vswing f1p f1n VDDQ VSS fine_stage $ takes the preamp output directly
xfine2 f1p f1n bias vswing f2p f2n VDDQ VSS fine_stage $ four stages give the fine range
xfine3 f2p f2n bias vswing f3p f3n VDDQ VSS fine_stage $ four stages give the fine range
xfine4 f3p f3n bias vswing f4p f4n VDDQ VSS fine_stage $ loaded by restore, same as a stage
xrestore f4p f4n bias tap0p tap0n VDDQ VSS restore $ true and complement at full swing

* coarse taps, true
xcoarse1p tap0p tap1p VDDQ VSS coarse_buf $ one coarse step
xcoarse2p tap1p tap2p VDDQ VSS coarse_buf $ one coarse step
xcoarse3p tap2p tap3p VDDQ VSS coarse_buf $ one coarse step
xdummyp tap3p dummyp VDDQ VSS coarse_buf $ last tap loaded like the others
xmuxp tap3p tap2p tap1p tap0p coarse[1] coarse[0] outp VDDQ VSS mux4 $ balanced, every tap one path

* coarse taps, complement
xcoarse1n tap0n tap1n VDDQ VSS coarse_buf $ one coarse step
xcoarse2n tap1n tap2n VDDQ VSS coarse_buf $ one coarse step
xcoarse3n tap2n tap3n VDDQ VSS coarse_buf $ one coarse step
xdummyn tap3n dummyn VDDQ VSS coarse_buf $ last tap loaded like the others
xmuxn tap3n tap2n tap1n tap0n coarse[1] coarse[0] outn VDDQ VSS mux4 $ twin of the true mux
.ends deskew_line
