* esd_pad small-signal capacitance at the POD levels
.include build/hdr/tt.spice
.include build/xschem/esd_pad.spice

.param level=0.4
vddq vddq 0 {vdd}
vpad pad 0 dc {level*vdd} ac 1
xpad pad core vddq 0 esd_pad
icore core 0 dc 10m

.control
set num_threads=1
ac lin 1 1e9 1e9
let cap = abs(imag(i(vpad)))/(2*pi*1e9)*1e15
echo "esd_cap_low_ff = $&cap"
alterparam level=0.7
reset
ac lin 1 1e9 1e9
let cap = abs(imag(i(vpad)))/(2*pi*1e9)*1e15
echo "esd_cap_vref_ff = $&cap"
alterparam level=1
reset
ac lin 1 1e9 1e9
let cap = abs(imag(i(vpad)))/(2*pi*1e9)*1e15
echo "esd_cap_high_ff = $&cap"
op
let rcore = (v(pad)-v(core))/10e-3
echo "esd_core_res_ohm = $&rcore"
.endc
.end
