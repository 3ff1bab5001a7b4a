* bias_gen start-up, currents, power-down and output compliance
.include build/hdr/tt.spice
.include build/review/sc_hd.spice
.include build/xschem/bias_gen.spice
.include build/xschem/preamp.spice

.param ramp=1u
vddq vddq 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vpd_in pd_in 0 dc {vdd} pwl(0 {vdd} 6u {vdd} 6.1u 0)
xdrive pd_in 0 0 vddq vddq pd sky130_fd_sc_hd__inv_1
xbias pd pre_dq pre_dqs line_dq line_dqs vddq 0 bias_gen

* consumers
vmeter_pre pre_dq pre_dq_in 0
vmeter_pres pre_dqs pre_dqs_in 0
vmeter_line line_dq line_dq_in 0
vref_in rin 0 1.26
rin_p rin inp 100
rin_n rin inn 100
xpre_dq inp inn pre_dq_in outp1 outn1 vddq 0 preamp
xpre_dqs inp inn pre_dqs_in outp2 outn2 vddq 0 preamp
xline_dq line_dq_in line_dq_in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
vprobe line_dqs 0 0.85

.control
set num_threads=1
tran 2n 8u
let ipre = i(vmeter_pre)
let iline = i(vmeter_line)
let ib_pre_ua = -1
let ib_line_ua = -1
let t_pre = -1
let t_line = -1
meas tran ib_pre_ua find ipre at=5.9u
meas tran ib_line_ua find iline at=5.9u
if ib_pre_ua le 0 | ib_line_ua le 0
  echo bias_gen: no bias current before power-down
  quit 1
end
let level = 0.9 * ib_pre_ua
set pre_level = "$&level"
let level = 0.9 * ib_line_ua
set line_level = "$&level"
meas tran t_pre when ipre=$pre_level rise=1
meas tran t_line when iline=$line_level rise=1
if t_pre lt 0 | t_line lt 0
  echo bias_gen: a current never reached 90 % behind the 1 us ramp
  quit 1
end
meas tran pd_pre find ipre at=8u
meas tran pd_line find iline at=8u
meas tran pd_supply find i(vddq) at=8u
let v1 = ib_pre_ua * 1e6
echo "ib_pre_ua = $&v1"
let v1 = ib_line_ua * 1e6
echo "ib_line_ua = $&v1"
let v1 = t_pre * 1e9
echo "start_pre_1us_ramp_ns = $&v1"
let v1 = t_line * 1e9
echo "start_line_1us_ramp_ns = $&v1"
let v1 = pd_pre * 1e9
echo "pd_pre_na = $&v1"
let v1 = -pd_supply * 1e6
echo "pd_supply_ua = $&v1"

alterparam ramp=10n
reset
tran 0.2n 2u
let ipre = i(vmeter_pre)
let iline = i(vmeter_line)
let t_pre = -1
let t_line = -1
meas tran t_pre when ipre=$pre_level rise=1
meas tran t_line when iline=$line_level rise=1
if t_pre lt 0 | t_line lt 0
  echo bias_gen: a current never reached 90 % behind the 10 ns ramp
  quit 1
end
let v1 = t_pre * 1e9
echo "start_pre_10ns_ramp_ns = $&v1"
let v1 = t_line * 1e9
echo "start_line_10ns_ramp_ns = $&v1"

dc vprobe 0.4 1.3 0.05
let iout = abs(i(vprobe))
let imid = iout[9]
let spread = 100 * (vecmax(iout) - vecmin(iout)) / imid
echo "line_compliance_spread_pct = $&spread"
quit 0
.endc
.end
