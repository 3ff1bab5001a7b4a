* mux4 tap-to-output spread, each tap driven by the coarse_buf chain of the line
.include build/xschem/coarse_buf.spice

.param sel1=0 sel0=0
vddq vddq 0 {vdd}
vs1 s1 0 {sel1 * vdd}
vs0 s0 0 {sel0 * vdd}
vin in 0 pulse(0 {vdd} 0.5n 30p 30p 1.97n 4n)

* restore stand-in, three buffers and the dummy on the last tap
xdrive in tap0 vddq 0 coarse_buf
xcoarse1 tap0 tap1 vddq 0 coarse_buf
xcoarse2 tap1 tap2 vddq 0 coarse_buf
xcoarse3 tap2 tap3 vddq 0 coarse_buf
xdummy tap3 dummy vddq 0 coarse_buf
xdut tap3 tap2 tap1 tap0 s1 s0 y vddq 0 mux4
cw_tap0 tap0 0 6f
cw_tap1 tap1 0 6f
cw_tap2 tap2 0 6f
cw_tap3 tap3 0 6f
cload y 0 5f

.control
set num_threads=1
let rise = vector(4)
let fall = vector(4)
foreach tap 0 1 2 3
  if $tap = 0
    alterparam sel1=0
    alterparam sel0=0
  end
  if $tap = 1
    alterparam sel1=0
    alterparam sel0=1
  end
  if $tap = 2
    alterparam sel1=1
    alterparam sel0=0
  end
  if $tap = 3
    alterparam sel1=1
    alterparam sel0=1
  end
  reset
  tran 0.5p 4.8n
  let half = v(vddq)[0] / 2
  meas tran tap_rise trig v(tap$tap) val=$&half rise=1 targ v(y) val=$&half rise=1
  meas tran tap_fall trig v(tap$tap) val=$&half fall=1 targ v(y) val=$&half fall=1
  let rise[$tap] = tap_rise
  let fall[$tap] = tap_fall
  destroy all
end
let rise_spread = (vecmax(rise) - vecmin(rise)) * 1e12
let fall_spread = (vecmax(fall) - vecmin(fall)) * 1e12
let spread_ps = rise_spread
if fall_spread > rise_spread
  let spread_ps = fall_spread
end
let rise_ps = rise * 1e12
let fall_ps = fall * 1e12
echo "rising delay by tap 0 to 3 in ps: $&rise_ps"
echo "falling delay by tap 0 to 3 in ps: $&fall_ps"
echo "spread_ps = $&spread_ps"
.endc
.end
