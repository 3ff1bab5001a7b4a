* fine stage delay at the code-0 and top-code swings, between fine stages, bias and swing from the tail DAC
.include $ROOT/build/xschem/bias_gen.spice
.include $ROOT/build/xschem/tail_dac.spice
.include $ROOT/build/xschem/fine_stage.spice

vddq vddq 0 {vdd}
vpd pd 0 0
xbias pd ib_pre ib_pre_dqs ib_line ib_line_dqs vddq 0 bias_gen
xd1 ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xd2 ib_pre_dqs ib_pre_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xd3 ib_line_dqs ib_line_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5

* every code bit at 0 or at VDDQ
.param code=0
vcode c 0 {vdd*code/63}
xdac c c c c c c ib_line swing_ref bias vswing vddq 0 tail_dac

* two stages shape the edge that the measured stage sees, and two load it
vdn dn 0 {vdd-0.25}
vdp dp 0 pwl(0 {vdd-0.55} 0.5n {vdd-0.55} 0.55n {vdd+0.05} 2.5n {vdd+0.05} 2.55n {vdd-0.55})
xshape1 dp dn bias vswing s1p s1n vddq 0 fine_stage
xshape2 s1p s1n bias vswing inp inn vddq 0 fine_stage
xdut inp inn bias vswing outp outn vddq 0 fine_stage
xnext outp outn bias vswing np nn vddq 0 fine_stage
xlast np nn bias vswing lp ln vddq 0 fine_stage
ein din 0 inp inn 1
eout dout 0 outp outn 1

.control
set num_threads=1
option klu
let rise=-1
let fall=-1
tran 1p 4.5n 0 2p
meas tran rise trig v(din) val=0 rise=1 targ v(dout) val=0 rise=1
meas tran fall trig v(din) val=0 fall=1 targ v(dout) val=0 fall=1
if (rise le 0) or (fall le 0)
  echo fine_stage: failed measure at code 0
  quit 1
end
let bottom=0.5e12*(rise+fall)
echo delay_code0_ps = $&bottom
set bottom_ps = $&bottom

alterparam code=63
reset
let rise=-1
let fall=-1
tran 1p 4.5n 0 2p
meas tran rise trig v(din) val=0 rise=1 targ v(dout) val=0 rise=1
meas tran fall trig v(din) val=0 fall=1 targ v(dout) val=0 fall=1
if (rise le 0) or (fall le 0)
  echo fine_stage: failed measure at code 63
  quit 1
end
let top=0.5e12*(rise+fall)
echo delay_code63_ps = $&top
let tuning=top-$bottom_ps
echo tuning_ps = $&tuning
.endc
.end
