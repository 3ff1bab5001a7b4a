* strobe_ser phase change review
.control
set num_threads=1
shell tclsh bench/stdcells.tcl build/review/strobe_ser/sc_hd.spice buf_4
source bench/review/strobe_ser_tb.cir
option klu
tran 2p 12.2n

* every high and low pulse at dqs, three before the park and three after
let half = 0.5 * vecmax(v(vddq))
let narrowest = 1
let pulses = 0
foreach n 1 2 3 4 5 6
  let up = -1
  let down = -1
  meas tran up when v(dqs)=$&half rise=$n > /dev/null
  meas tran down when v(dqs)=$&half fall=$n > /dev/null
  if up < 0 | down < 0
    echo strobe_ser: pulse $n missing at dqs
    quit 1
  end
  if down - up < narrowest
    let narrowest = down - up
  end
  if pulses > 0
    if up - last_down < narrowest
      let narrowest = up - last_down
    end
  end
  let last_down = down
  let pulses = pulses + 1
end

* the strobe must be parked at the end of the park window
let parked_level = -1
meas tran parked_level find v(dqs) at=8.0n > /dev/null
if parked_level < 0 | parked_level > half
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
