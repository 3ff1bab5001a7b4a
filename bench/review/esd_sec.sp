* esd_sec delay on the dq and strobe inputs, their mismatch and the pad capacitance it adds
.control
set num_threads=1
if $?corner
else
  set corner = tt
end
set ext = .spice
circbyline * esd_sec at $corner
circbyline .include build/hdr/$corner$ext
circbyline .include bench/review/esd_sec_tb.cir
circbyline .end
echo corner = $corner

op
let vth = v(vref)
set threshold = "$&vth"

* edges 2 to 5 each way
tran 1p 12n
let diff_core = v(core_t) - v(core_c)
let diff_gate = v(gate_t) - v(gate_c)
let dq_sum = 0
let dqs_sum = 0
foreach n 2 3 4 5
  foreach dir rise fall
    let core_at = 1
    let gate_at = 1
    let t_core_at = 1
    let t_gate_at = 1
    meas tran core_at when v(core_dq)=$threshold $dir=$n
    meas tran gate_at when v(gate_dq)=$threshold $dir=$n
    meas tran t_core_at when diff_core=0 $dir=$n
    meas tran t_gate_at when diff_gate=0 $dir=$n
    if core_at eq 1 | gate_at eq 1 | t_core_at eq 1 | t_gate_at eq 1
      echo esd_sec: edge $dir $n missing at a core or gate node
      quit 1
    end
    let dq_sum = dq_sum + gate_at - core_at
    let dqs_sum = dqs_sum + t_gate_at - t_core_at
  end
end
let dq_delay_ps = dq_sum / 8 * 1e12
let dqs_delay_ps = dqs_sum / 8 * 1e12
let mismatch_ps = dq_delay_ps - dqs_delay_ps
echo "dq_delay_ps = $&dq_delay_ps"
echo "dqs_delay_ps = $&dqs_delay_ps"
echo "mismatch_ps = $&mismatch_ps"
rusage all
shell tclsh bench/cpu.tcl

* capacitance at 1 GHz into a preamp input with and without the stage
circbyline * esd_sec pad capacitance at $corner
circbyline .include build/hdr/$corner$ext
circbyline .include build/xschem/bias_gen.spice
circbyline .include build/xschem/vref_dac.spice
circbyline .include build/xschem/preamp.spice
circbyline .include build/xschem/esd_sec.spice
circbyline .param level=0
circbyline vddq vddq 0 {vdd}
circbyline vpd pd 0 0
circbyline xbias pd ib_a ib_b ib_line ib_line_dqs vddq 0 bias_gen
circbyline xdiode1 ib_line ib_line 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
circbyline xdiode2 ib_line_dqs ib_line_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
circbyline xvref 0 vddq vddq vddq vddq vref vddq 0 vref_dac
circbyline vstage core_a 0 dc {level*vdd} ac 1
circbyline xsec core_a gate_a vddq 0 esd_sec
circbyline xpre_a gate_a vref ib_a a_p a_n vddq 0 preamp
circbyline vbare core_b 0 dc {level*vdd} ac 1
circbyline xpre_b core_b vref ib_b b_p b_n vddq 0 preamp
circbyline cw_a_p a_p 0 20f
circbyline cw_a_n a_n 0 20f
circbyline cw_b_p b_p 0 20f
circbyline cw_b_n b_n 0 20f
circbyline .end

* pod low, vref and high
alterparam level = 0.4
reset
ac lin 1 1e9 1e9
let added_ff = (abs(imag(i(vstage))) - abs(imag(i(vbare)))) / (2*pi*1e9) * 1e15
echo "added_cap_low_ff = $&added_ff"

alterparam level = 0.7
reset
ac lin 1 1e9 1e9
let added_ff = (abs(imag(i(vstage))) - abs(imag(i(vbare)))) / (2*pi*1e9) * 1e15
echo "added_cap_vref_ff = $&added_ff"

alterparam level = 1
reset
ac lin 1 1e9 1e9
let added_ff = (abs(imag(i(vstage))) - abs(imag(i(vbare)))) / (2*pi*1e9) * 1e15
echo "added_cap_high_ff = $&added_ff"
quit 0
.endc
.end
