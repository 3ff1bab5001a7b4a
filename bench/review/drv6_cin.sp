drv6 din capacitance at tt
.include build/hdr/tt.spice
.include build/xschem/drv_pre.spice
.include build/xschem/pu_leg.spice
.include build/xschem/pd_leg.spice
.include spice/drv6.sp

vdrv VDDQ 0 {vdd}
vground VSS 0 0
vprobe din 0 dc 0 ac 1

* codes nearest 240 ohm at tt, pad held by the 60 ohm termination
xdut din VSS VDDQ VDDQ VDDQ VSS VSS VDDQ VDDQ VSS VDDQ pad VDDQ VSS drv6
rterm pad VDDQ 60

.control
set num_threads=1
op
set vsupply = $&v(VDDQ)
ac lin 1 1g 1g
let cap = -1e15 * imag(i(vprobe)) / (2 * pi * 1e9)
echo "din_cap_low_ff = $&cap"
alter vprobe dc = $vsupply
ac lin 1 1g 1g
let cap = -1e15 * imag(i(vprobe)) / (2 * pi * 1e9)
echo "din_cap_high_ff = $&cap"
.endc
.end
