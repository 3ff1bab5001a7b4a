* restore duty-cycle error behind a fine stage and the level stage, 1 GHz clock
.include build/xschem/bias_gen.spice
.include build/xschem/tail_dac.spice
.include build/xschem/fine_stage.spice
.include build/xschem/coarse_buf.spice
.include build/xschem/mux4.spice

vddq vddq 0 {vdd}
vpd pd 0 0
xbias pd ib_pre ib_pre_dqs ib_line ib_line_dqs vddq 0 bias_gen
xd1 ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xd2 ib_pre_dqs ib_pre_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xd3 ib_line_dqs ib_line_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5

* line bias at mid code
vhigh high 0 {vdd}
xdac high 0 0 0 0 0 ib_line swing_ref bias vswing vddq 0 tail_dac

* 1 GHz clock at the fine stages' output levels, 50 ps edges
vdp dp 0 pulse({vdd-0.4} {vdd-0.1} 0.2n 50p 50p 450p 1n)
vdn dn 0 pulse({vdd-0.1} {vdd-0.4} 0.2n 50p 50p 450p 1n)
xfine dp dn bias vswing fp fn vddq 0 fine_stage
xlevel fp fn bias vddq lvp lvn vddq 0 fine_stage

xdut lvp lvn bias tap0p tap0n vddq 0 restore
bdiff ldiff 0 v=v(lvp)-v(lvn)

* next stages on each output: the first coarse buffer and the mux's tap 0
xcoarsep tap0p tap1p vddq 0 coarse_buf
xcoarsen tap0n tap1n vddq 0 coarse_buf
xmuxp 0 0 tap1p tap0p 0 0 outp vddq 0 mux4
xmuxn 0 0 tap1n tap0n 0 0 outn vddq 0 mux4
cw_tap0p tap0p 0 6f
cw_tap0n tap0n 0 6f

.tran 2p 5n

.control
set num_threads=1
run

* input crossing to output half swing, each edge of the fourth cycle
meas tran supply find v(vddq) at=3n
let half=supply/2
meas tran rise_p trig v(ldiff) val=0 rise=1 td=3.1n targ v(tap0p) val=$&half rise=1 td=3.1n
meas tran fall_p trig v(ldiff) val=0 fall=1 td=3.6n targ v(tap0p) val=$&half fall=1 td=3.6n
meas tran rise_n trig v(ldiff) val=0 fall=1 td=3.6n targ v(tap0n) val=$&half rise=1 td=3.6n
meas tran fall_n trig v(ldiff) val=0 rise=1 td=3.1n targ v(tap0n) val=$&half fall=1 td=3.1n

let skew_p=(rise_p-fall_p)/1e-12
let skew_n=(rise_n-fall_n)/1e-12
let worst=skew_p
if abs(skew_n) gt abs(skew_p)
  let worst=skew_n
end
echo outp_rise_less_fall_ps = $&skew_p
echo outn_rise_less_fall_ps = $&skew_n
echo duty_error_ps = $&worst
.endc
.end
