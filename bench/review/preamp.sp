* preamp gain, bandwidth, output common mode and duty-cycle distortion from the pad
.control
set num_threads=1
if $?corner
else
  set corner = tt
end
set ext = .spice
shell tclsh bench/stdcells.tcl build/review/preamp/sc_hd.spice inv_1
circbyline * preamp at $corner
circbyline .include build/hdr/$corner$ext
circbyline .include build/review/preamp/sc_hd.spice
circbyline .include bench/review/preamp_tb.cir
circbyline .end
echo corner = $corner

op
let vth = v(vref)
set threshold = "$&vth"
let out_cm_v = (v(outp) + v(outn)) / 2
let supply_ua = i(vmeter) * 1e6
echo "out_cm_v = $&out_cm_v"
echo "supply_ua = $&supply_ua"

ac dec 40 1e6 2e10
let gain = db(mag(v(outp) - v(outn)))
let gain_db = -1
let bw = -1
meas ac gain_db find gain at=1e6
let corner_db = gain_db - 3
meas ac bw find frequency when gain=corner_db fall=1
if gain_db lt 0 | bw lt 0
  echo preamp: gain or bandwidth measurement failed
  quit 1
end
let gain_vv = 10^(gain_db / 20)
let bw_ghz = bw / 1e9
echo "gain = $&gain_vv"
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"

* pad edges 2 to 5 each way, past the first bits
alterparam pod=1
reset
tran 1p 14n
let diff = v(outp) - v(outn)
let rise_sum = 0
let fall_sum = 0
foreach n 2 3 4 5
  let pad_rise = -1
  let out_rise = -1
  let pad_fall = -1
  let out_fall = -1
  meas tran pad_rise when v(pad)=$threshold rise=$n
  meas tran out_rise when diff=0 rise=$n
  meas tran pad_fall when v(pad)=$threshold fall=$n
  meas tran out_fall when diff=0 fall=$n
  if pad_rise lt 0 | out_rise lt 0 | pad_fall lt 0 | out_fall lt 0
    echo preamp: edge $n missing at the pad or the output
    quit 1
  end
  let rise_sum = rise_sum + out_rise - pad_rise
  let fall_sum = fall_sum + out_fall - pad_fall
end
let delay_rise_ps = rise_sum / 4 * 1e12
let delay_fall_ps = fall_sum / 4 * 1e12
let dcd_ps = delay_fall_ps - delay_rise_ps
let diff_max = -1
let diff_min = 1
meas tran diff_max max diff from=3n to=14n
meas tran diff_min min diff from=3n to=14n
let swing_pp_v = diff_max - diff_min
echo "swing_pp_v = $&swing_pp_v"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "dcd_ps = $&dcd_ps"
shell tclsh bench/cpu.tcl
quit 0
.endc
.end
