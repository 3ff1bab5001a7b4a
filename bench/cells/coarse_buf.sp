* coarse_buf delay between a driving buffer and the next buffer with a mux4 input
.include build/xschem/mux4.spice

vddq vddq 0 {vdd}
vsel vsel 0 {vdd}
vin in 0 pulse(0 {vdd} 0.5n 30p 30p 1.97n 4n)

* the line around one buffer
xdrive in tap0 vddq 0 coarse_buf
xdut tap0 tap1 vddq 0 coarse_buf
xnext tap1 tap2 vddq 0 coarse_buf
xdummy tap2 tap3 vddq 0 coarse_buf
xmux 0 0 tap1 0 0 vsel y vddq 0 mux4
cw_tap0 tap0 0 6f
cw_tap1 tap1 0 6f
cw_tap2 tap2 0 6f

.control
set num_threads=1
tran 0.5p 4.5n
let half = v(vddq)[0] / 2
meas tran rise_s trig v(tap0) val=$&half rise=1 targ v(tap1) val=$&half rise=1
meas tran fall_s trig v(tap0) val=$&half fall=1 targ v(tap1) val=$&half fall=1
let delay_ps = (rise_s + fall_s) / 2 * 1e12
echo "delay_ps = $&delay_ps"
.endc
.end
