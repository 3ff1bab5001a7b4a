* clkdiv_iq quadrature with ser8 and strobe_ser as its loads
.control
set num_threads=1
if $?corner
else
  set corner = tt
end
set ext = .spice
shell tclsh bench/stdcells.tcl build/review/clkdiv_iq/sc_hd.spice buf_4
circbyline * clkdiv_iq at $corner
circbyline .include build/hdr/$corner$ext
circbyline .include bench/review/clkdiv_iq_tb.cir
circbyline .end
echo corner = $corner
option klu
tran 2p 7n

* i to q on the pairs' crossings and on the single rails, two settled cycles each way
let half = 0.5 * vecmax(v(vddq))
let di = v(i) - v(ib)
let dq = v(q) - v(qb)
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
    meas tran ri when v(i)=$&half $edge=$n
    meas tran rq when v(q)=$&half $edge=1 td=$&ri
    if ti lt 0 | tq lt 0 | ri lt 0 | rq lt 0
      echo clkdiv_iq: $edge edge $n missing on i or q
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
let iq_spacing_ps = spacing_sum / 4 * 1e12
let quadrature_error_ps = worst * 1e12
let rail_quadrature_error_ps = worst_rail * 1e12
echo "iq_spacing_ps = $&iq_spacing_ps"
echo "quadrature_error_ps = $&quadrature_error_ps"
echo "rail_quadrature_error_ps = $&rail_quadrature_error_ps"

foreach rail i q
  let up = -1
  let down = -1
  let next = -1
  meas tran up when v($rail)=$&half rise=3
  meas tran down when v($rail)=$&half fall=1 td=$&up
  meas tran next when v($rail)=$&half rise=1 td=$&down
  if up lt 0 | down lt 0 | next lt 0
    echo clkdiv_iq: a cycle of $rail is missing
    quit 1
  end
  let duty_pct = 100 * (down - up) / (next - up)
  echo "duty_pct_$rail = $&duty_pct"
end
shell tclsh bench/cpu.tcl
quit 0
.endc
.end
