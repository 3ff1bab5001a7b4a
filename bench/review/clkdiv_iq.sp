* clkdiv_iq quadrature with ser8 and strobe_ser as its loads
.control
set num_threads=1
if $?corner
else
  set corner = tt
end
set ext = .spice
shell tclsh bench/stdcells.tcl build/review/clkdiv_iq/sc_hd.spice buf_4 clkbuf_4
circbyline * clkdiv_iq at $corner
circbyline .include build/hdr/$corner$ext
circbyline .include bench/review/clkdiv_iq_tb.cir
circbyline .end
echo corner = $corner
option klu
tran 2p 9n

let half = 0.5 * vecmax(v(vddq))
let worst_drive = 0
foreach drive source buffer
  * every rising edge of i and q one period after the last, from the second on
  foreach rail i q
    let last = -1
    foreach n 2 3 4 5 6 7
      let edge = -1
      meas tran edge when v({$rail}_$drive)=$&half rise=$n
      if edge lt 0
        echo clkdiv_iq: rising edge $n of $rail missing behind the $drive drive
        quit 1
      end
      if last gt 0
        if abs(edge - last - 1n) gt 20p
          let period_ps = (edge - last) * 1e12
          echo clkdiv_iq: $rail rising edge $n comes $&period_ps ps after the last behind the $drive drive
          quit 1
        end
      end
      let last = edge
    end
  end

  * i to q on the pairs' crossings and on the single rails, two settled cycles each way
  let di = v(i_$drive) - v(ib_$drive)
  let dq = v(q_$drive) - v(qb_$drive)
  let worst = 0
  let worst_rail = 0
  let spacing_sum = 0
  foreach n 3 4
    foreach edge rise fall
      let ti = -1
      let tq = -1
      let ri = -1
      let rq = -1
      meas tran ti when di=0 $edge=$n
      meas tran tq when dq=0 $edge=1 td=$&ti
      meas tran ri when v(i_$drive)=$&half $edge=$n
      meas tran rq when v(q_$drive)=$&half $edge=1 td=$&ri
      if ti lt 0 | tq lt 0 | ri lt 0 | rq lt 0
        echo clkdiv_iq: $edge edge $n missing on i or q behind the $drive drive
        quit 1
      end
      let spacing = tq - ti
      let spacing_sum = spacing_sum + spacing
      if abs(spacing - 250p) gt worst
        let worst = abs(spacing - 250p)
      end
      if abs(rq - ri - 250p) gt worst_rail
        let worst_rail = abs(rq - ri - 250p)
      end
    end
  end
  if worst gt worst_drive
    let worst_drive = worst
  end
  let iq_spacing_ps = spacing_sum / 4 * 1e12
  let quadrature_error_ps = worst * 1e12
  let rail_quadrature_error_ps = worst_rail * 1e12
  echo "{$drive}_iq_spacing_ps = $&iq_spacing_ps"
  echo "{$drive}_quadrature_error_ps = $&quadrature_error_ps"
  echo "{$drive}_rail_quadrature_error_ps = $&rail_quadrature_error_ps"

  foreach rail i q
    let up = -1
    let down = -1
    let next = -1
    meas tran up when v({$rail}_$drive)=$&half rise=3
    meas tran down when v({$rail}_$drive)=$&half fall=1 td=$&up
    meas tran next when v({$rail}_$drive)=$&half rise=1 td=$&down
    if up lt 0 | down lt 0 | next lt 0
      echo clkdiv_iq: a cycle of $rail is missing behind the $drive drive
      quit 1
    end
    let duty_pct = 100 * (down - up) / (next - up)
    echo "{$drive}_duty_pct_$rail = $&duty_pct"
  end
end

* the worse of the two drives
let quadrature_error_ps = worst_drive * 1e12
echo "quadrature_error_ps = $&quadrature_error_ps"
shell tclsh bench/cpu.tcl
quit 0
.endc
.end
