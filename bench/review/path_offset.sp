* data path less strobe path to the sampler decision at mid code
.control
set num_threads=1
if $?corner
else
  set corner = tt
end
set ext = .spice
circbyline * path offset at $corner
circbyline .include build/hdr/$corner$ext
circbyline .include bench/review/path_offset_tb.cir
circbyline .tran 2p 7.5n 0 10p
circbyline .end
echo corner = $corner

* pin to pin, data edges well ahead of the strobe
alterparam rise_shift=-400p
alterparam fall_shift=-400p
reset
run
let half = 0.5 * vecmax(v(vddq))
set half = "$&half"
let pad_rise = -1
let pin_rise = -1
let pad_fall = -1
let pin_fall = -1
let strobe_fourth = -1
let clock_fourth = -1
meas tran pad_rise when v(xrxdq.core)=v(xrxdq.vref) rise=1 td=2.5n
meas tran pin_rise when v(xrxdq.data_p)=v(xrxdq.data_n) rise=1 td=2.5n
meas tran pad_fall when v(xrxdq.core)=v(xrxdq.vref) fall=1 td=4.5n
meas tran pin_fall when v(xrxdq.data_p)=v(xrxdq.data_n) fall=1 td=4.5n
meas tran strobe_fourth when v(xrxdqs.core_t)=v(xrxdqs.core_c) rise=4
meas tran clock_fourth when v(clk)=$half rise=4
if pad_rise lt 0 | pin_rise lt 0 | pad_fall lt 0 | pin_fall lt 0 | strobe_fourth lt 0 | clock_fourth lt 0
  echo path_offset: a pin-to-pin measurement failed
  quit 1
end
let data_pin = ((pin_rise - pad_rise) + (pin_fall - pad_fall)) / 2
let strobe_pin = clock_fourth - strobe_fourth
let take_rise = 3.5e-9 + strobe_pin + 300e-12
let take_fall = 5.5e-9 + strobe_pin + 300e-12

* later runs start new plots, so the search keeps its state in shell variables
set data_pin = "$&data_pin"
set strobe_pin = "$&strobe_pin"
set take_rise = "$&take_rise"
set take_fall = "$&take_fall"

* decision flip, bisection on each edge's shift against its strobe edge
set rise_low = -400e-12
set rise_high = 300e-12
set fall_low = -400e-12
set fall_high = 300e-12
repeat 9
  let rise_mid = ($rise_low + $rise_high) / 2
  let fall_mid = ($fall_low + $fall_high) / 2
  set rise_mid = "$&rise_mid"
  set fall_mid = "$&fall_mid"
  alterparam rise_shift = $rise_mid
  alterparam fall_shift = $fall_mid
  reset
  run
  let took_rise = -1
  let took_fall = -1
  meas tran took_rise find v(xrxdq.even_p) at=$take_rise
  meas tran took_fall find v(xrxdq.even_p) at=$take_fall
  if took_rise lt 0 | took_fall lt 0
    echo path_offset: no decision read at $rise_mid or $fall_mid
    quit 1
  end
  if took_rise gt $half
    set rise_low = "$rise_mid"
  else
    set rise_high = "$rise_mid"
  end
  if took_fall lt $half
    set fall_low = "$fall_mid"
  else
    set fall_high = "$fall_mid"
  end
end

* a search that ends on one of its bounds has not found the flip
let at_bound = ($rise_low eq -400e-12) | ($rise_high eq 300e-12) | ($fall_low eq -400e-12) | ($fall_high eq 300e-12)
if at_bound
  echo path_offset: the flip search converged onto a bound
  quit 1
end

* a data edge that leads its strobe edge at the pads by lead is just taken
let lead = -(($rise_low + $rise_high) / 2 + ($fall_low + $fall_high) / 2) / 2
let flip = $data_pin - $strobe_pin - lead
let data_path_ps = ($data_pin - flip) * 1e12
let strobe_path_ps = $strobe_pin * 1e12
let path_offset_ps = data_path_ps - strobe_path_ps
let flip_ps = flip * 1e12
let rise_fall_ps = (($rise_low + $rise_high) - ($fall_low + $fall_high)) / 2 * 1e12
echo "data_path_ps = $&data_path_ps"
echo "strobe_path_ps = $&strobe_path_ps"
echo "path_offset_ps = $&path_offset_ps"
echo "sampler_flip_ps = $&flip_ps"
echo "rise_fall_difference_ps = $&rise_fall_ps"
echo "bits_simulated = 150"
echo
shell tclsh bench/cpu.tcl
quit 0
.endc
.end
