.subckt deskew_line inp inn fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] coarse[1] coarse[0] ib outp outn VDDQ VSS

* bias and swing
xdac fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] ib swing_ref bias vswing VDDQ VSS tail_dac $ tails and swing from VDDQ/2 over the loads' poly
cw_bias bias VSS 15f $ bias line along five stages and the restore
cw_vswing vswing VSS 15f $ swing line along five stages

* fine delay
xfine1 inp inn bias vswing f1p f1n VDDQ VSS fine_stage $ takes the preamp output directly
xfine2 f1p f1n bias vswing f2p f2n VDDQ VSS fine_stage
xfine3 f2p f2n bias vswing f3p f3n VDDQ VSS fine_stage
xfine4 f3p f3n bias vswing f4p f4n VDDQ VSS fine_stage
xfine5 f4p f4n bias vswing f5p f5n VDDQ VSS fine_stage $ a fifth stage: four drawn stages give under 1.2 coarse steps at ss
xlevel f5p f5n bias VDDQ lvp lvn VDDQ VSS fine_stage $ load off: the poly alone sets a fixed swing into the restore
xrestore lvp lvn bias tap0p tap0n VDDQ VSS restore $ true and complement at full swing

* coarse taps, true
xcoarse1p tap0p tap1p VDDQ VSS coarse_buf $ one coarse step
xcoarse2p tap1p tap2p VDDQ VSS coarse_buf
xcoarse3p tap2p tap3p VDDQ VSS coarse_buf
xdummyp tap3p dummyp VDDQ VSS coarse_buf $ last tap loaded like the others
xmuxp tap3p tap2p tap1p tap0p coarse[1] coarse[0] outp VDDQ VSS mux4 $ balanced, every tap one path
cw_tap0p tap0p VSS 6f $ tap to the next buffer and across to the mux
cw_tap1p tap1p VSS 6f
cw_tap2p tap2p VSS 6f
cw_tap3p tap3p VSS 6f

* coarse taps, complement
xcoarse1n tap0n tap1n VDDQ VSS coarse_buf
xcoarse2n tap1n tap2n VDDQ VSS coarse_buf
xcoarse3n tap2n tap3n VDDQ VSS coarse_buf
xdummyn tap3n dummyn VDDQ VSS coarse_buf
xmuxn tap3n tap2n tap1n tap0n coarse[1] coarse[0] outn VDDQ VSS mux4 $ twin of the true mux
cw_tap0n tap0n VSS 6f
cw_tap1n tap1n VSS 6f
cw_tap2n tap2n VSS 6f
cw_tap3n tap3n VSS 6f
.ends deskew_line
