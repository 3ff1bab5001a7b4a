* fine stage swing at code 0 and 63 against the pair's full-switching voltage (98% of the tail on one side), fast corner
.include build/hdr/ff.spice
.include build/xschem/bias_gen.spice
.include build/xschem/tail_dac.spice
.include build/xschem/fine_stage.spice

vddq vddq 0 {vdd}
vpd pd 0 0
xbias pd ib_pre ib_pre_dqs ib_line ib_line_dqs vddq 0 bias_gen
xd1 ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xd2 ib_pre_dqs ib_pre_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xd3 ib_line_dqs ib_line_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5

* dac at code 0 or 63, one stage driven at the stage's own output common mode
.param code=0
vcode c 0 {vdd*code/63}
xdac c c c c c c ib_line swing_ref bias vswing vddq 0 tail_dac
vdn dn 0 {vdd-0.25}
vdiff dp dn 0.6
xstage dp dn bias vswing outp outn vddq 0 fine_stage
xload outp outn bias vswing lp ln vddq 0 fine_stage

.control
set num_threads=1
foreach point 0 63
  alterparam code=$point
  reset
  let swing=-1
  let full=-1
  op
  let swing=v(outp)-v(outn)
  save all @m.xstage.xmip.msky130_fd_pr__nfet_01v8[id] @m.xstage.xmin.msky130_fd_pr__nfet_01v8[id]
  dc vdiff 0 0.4 0.001
  let on=@m.xstage.xmip.msky130_fd_pr__nfet_01v8[id]
  let off=@m.xstage.xmin.msky130_fd_pr__nfet_01v8[id]
  let share=on/(on+off)
  meas dc full when share=0.98 cross=1
  echo swing_$point = $&swing
  echo full_switching_$point = $&full
  if (swing lt 0) or (full lt 0)
    echo fine_swing: failed measure
    quit 1
  end
  let ratio=swing/full
  echo swing_over_full_switching_$point = $&ratio
end
.endc
.end
