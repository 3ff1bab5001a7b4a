* strobe_ser duty cycle and phase change
.control
set num_threads=1
if $?corner
else
  set corner = tt
end
set ext = .spice
shell tclsh bench/stdcells.tcl build/review/strobe_ser/sc_hd.spice buf_4
circbyline * strobe_ser at $corner
circbyline .include build/hdr/$corner$ext
circbyline .include bench/review/strobe_ser_tb.cir
circbyline .end
echo corner = $corner
option klu
tran 2p 13.5n

* duty cycle on q and on i, from the pair's crossings and from dqs alone
* dcd is how far the falling crossing sits from midway between its rising neighbours
* the first cycle after each enable is left out, because the enable retiming shortens it
let half = 0.5 * vecmax(v(vddq))
let pair = v(dqs) - v(dqs_b)
let worst = 0
let worst_rail = 0
foreach n 2 5 6
  let up = -1
  let down = -1
  let next = -1
  let rail_up = -1
  let rail_down = -1
  let rail_next = -1
  meas tran up when pair=0 rise=$n
  meas tran down when pair=0 fall=1 td=$&up
  meas tran next when pair=0 rise=1 td=$&down
  meas tran rail_up when v(dqs)=$&half rise=$n
  meas tran rail_down when v(dqs)=$&half fall=1 td=$&rail_up
  meas tran rail_next when v(dqs)=$&half rise=1 td=$&rail_down
  if up lt 0 | down lt 0 | next lt 0 | rail_up lt 0 | rail_down lt 0 | rail_next lt 0
    echo strobe_ser: strobe cycle $n is missing
    quit 1
  end
  let dcd = down - (up + next) / 2
  let rail_dcd = rail_down - (rail_up + rail_next) / 2
  if abs(dcd) gt abs(worst)
    let worst = dcd
  end
  if abs(rail_dcd) gt abs(worst_rail)
    let worst_rail = rail_dcd
  end
end
let strobe_dcd_ps = worst * 1e12
let dqs_rail_dcd_ps = worst_rail * 1e12
echo "strobe_dcd_ps = $&strobe_dcd_ps"
echo "dqs_rail_dcd_ps = $&dqs_rail_dcd_ps"

* every high and low pulse at dqs, three before the park and three after
let narrowest = 1
let pulses = 0
foreach n 1 2 3 4 5 6
  let up = -1
  let down = -1
  meas tran up when v(dqs)=$&half rise=$n
  meas tran down when v(dqs)=$&half fall=$n
  if up lt 0 | down lt 0
    echo strobe_ser: pulse $n missing at dqs
    quit 1
  end
  if down - up lt narrowest
    let narrowest = down - up
  end
  if pulses gt 0
    if up - last_down lt narrowest
      let narrowest = up - last_down
    end
  end
  let last_down = down
  let pulses = pulses + 1
end

* the strobe must be parked at the end of the park window
* a parked rail can sit a few microvolts below ground, so only -1 marks a failed measure
let parked_level = -1
meas tran parked_level find v(dqs) at=8.0n
if parked_level lt -0.5 | parked_level gt half
  echo strobe_ser: dqs not parked low
  quit 1
end

let narrowest_pulse_ps = 1e12 * narrowest
echo narrowest_pulse_ps = $&narrowest_pulse_ps
echo pulses = $&pulses
shell tclsh bench/cpu.tcl
quit 0
.endc
.end
