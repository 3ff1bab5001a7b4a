* data and strobe path delays to the sampler decision at mid code
.include build/hdr/tt.spice
.include build/xschem/esd_pad.spice
.include build/xschem/drv_pre.spice
.include build/xschem/pu_leg.spice
.include build/xschem/bias_gen.spice
.include build/xschem/vref_dac.spice
.include build/xschem/preamp.spice
.include build/xschem/tail_dac.spice
.include build/xschem/fine_stage.spice
.include build/xschem/restore.spice
.include build/xschem/coarse_buf.spice
.include build/xschem/mux4.spice
.include build/xschem/databuf.spice
.include build/xschem/clkbuf.spice
.include build/xschem/strongarm.spice
.include build/xschem/strobe_div4.spice
.include build/xschem/deser8.spice
.include spice/odt.sp
.include spice/deskew_line.sp
.include spice/strobe_delay.sp
.include spice/data_buf_pair.sp
.include spice/strobe_tree.sp
.include spice/rx_dq.sp
.include spice/rx_dqs.sp

* receive pad levels of the lane at tt with trim codes 14 and 13, vref code 20, odt code 14
.param low=0.917 high=1.8

* 50 ohm sources against the 60 ohm termination, low set so that the pad sits at low
.param low_source={(low*110 - vdd*50)/60}
.param rise_shift=0 fall_shift=0
vrx vddq 0 {vdd}
vbench vbench 0 {vdd}

* strobe rising edges at 0.5 ns and every 1 ns after, data edges against those at 3.5 and 5.5 ns
vdata sdata 0 pwl(0 {low_source} {3.45n+rise_shift} {low_source} {3.55n+rise_shift} {high} {5.45n+fall_shift} {high} {5.55n+fall_shift} {low_source})
rdata sdata dq 50
vdqst sdqst 0 pulse({low_source} {high} 0.45n 100p 100p 400p 1n)
vdqsc sdqsc 0 pulse({high} {low_source} 0.45n 100p 100p 400p 1n)
rdqst sdqst dqs_t 50
rdqsc sdqsc dqs_c 50
vreset sreset 0 pwl(0 0 1n 0 1.04n {vdd})
xreset sreset 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

xbias 0 ib_pre_dq ib_pre_dqs ib_line_dq ib_line_dqs vddq 0 bias_gen
xrxdq dq vddq 0 vddq vddq vddq 0 vddq 0 vddq 0 0 vddq vddq vddq vddq vddq vddq 0 vddq
+ ib_pre_dq ib_line_dq clk clkb ck250 rst_n q7 q6 q5 q4 q3 q2 q1 q0 vddq 0 rx_dq
xrxdqs dqs_t dqs_c vddq 0 vddq vddq vddq 0 ib_pre_dqs ib_line_dqs rst_n clk clkb ck250 vddq 0 rx_dqs

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.option method=gear
.tran 2p 7.5n 0 10p
.control
set num_threads=1

* pin to pin, data edges well ahead of the strobe
alterparam rise_shift=-400p
alterparam fall_shift=-400p
reset
run
meas tran pad_rise when v(xrxdq.core)=v(xrxdq.vref) rise=1 td=2.5n
meas tran pin_rise when v(xrxdq.data_p)=v(xrxdq.data_n) rise=1 td=2.5n
meas tran pad_fall when v(xrxdq.core)=v(xrxdq.vref) fall=1 td=4.5n
meas tran pin_fall when v(xrxdq.data_p)=v(xrxdq.data_n) fall=1 td=4.5n
meas tran strobe_fourth when v(xrxdqs.core_t)=v(xrxdqs.core_c) rise=4
meas tran clock_fourth when v(clk)=0.9 rise=4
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
  meas tran took_rise find v(xrxdq.even_p) at=$take_rise
  meas tran took_fall find v(xrxdq.even_p) at=$take_fall
  if took_rise > 0.9
    set rise_low = "$rise_mid"
  else
    set rise_high = "$rise_mid"
  end
  if took_fall < 0.9
    set fall_low = "$fall_mid"
  else
    set fall_high = "$fall_mid"
  end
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
shell awk -f bench/review/cpu_time.awk
.endc
.end
