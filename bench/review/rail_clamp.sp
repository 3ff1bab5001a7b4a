* rail_clamp leakage, an HBM-like zap into VDDQ and a 1 us supply ramp
.control
set num_threads=1
if $?corner
else
  set corner = tt
end
set ext = .spice
echo corner = $corner

* supply at its corner value, then ramped from zero in 1 us
circbyline * rail_clamp on its supply at $corner
circbyline .include build/hdr/$corner$ext
circbyline .include build/xschem/rail_clamp.spice
circbyline vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
circbyline rsupply supply feed 1
circbyline vsense feed rail 0
circbyline xclamp rail 0 rail_clamp
circbyline .end

op
let leakage_na = i(vsense) * 1e9
echo "leakage_na = $&leakage_na"

tran 1n 3u
let clamp_ma = i(vsense) * 1e3
let ramp_peak_ma = 1e30
let ramp_end_na = 1e30
meas tran ramp_peak_ma max clamp_ma from=0 to=3u
meas tran ramp_end_na find clamp_ma at=3u
if ramp_peak_ma gt 1e29 | ramp_end_na gt 1e29
  echo rail_clamp: ramp measurement failed
  quit 1
end
let ramp_end_na = ramp_end_na * 1e6
echo "ramp_peak_ma = $&ramp_peak_ma"
echo "ramp_end_na = $&ramp_end_na"

* 2 kV through 1.5 kohm, 10 ns rise and 150 ns decay, into an unpowered rail
circbyline * rail_clamp under an hbm-like zap at $corner
circbyline .include build/hdr/$corner$ext
circbyline .include build/xschem/rail_clamp.spice
circbyline vzap zap 0 dc 0 exp(0 2000 0 2n 10n 150n)
circbyline rzap zap feed 1.5k
circbyline vsense feed rail 0
circbyline xclamp rail 0 rail_clamp
circbyline .end

tran 0.1n 1u
let clamp_a = i(vsense)
let zap_a = v(zap) / 1.5k
let zap_peak_a = 1e30
let clamp_peak_a = 1e30
let rail_peak_v = 1e30
let rail_300n_v = 1e30
let rail_50n_v = 1e30
meas tran zap_peak_a max zap_a from=0 to=1u
meas tran clamp_peak_a max clamp_a from=0 to=1u
meas tran rail_peak_v max v(rail) from=0 to=1u
meas tran rail_300n_v find v(rail) at=300n
meas tran rail_50n_v find v(rail) at=50n
if zap_peak_a gt 1e29 | clamp_peak_a gt 1e29 | rail_peak_v gt 1e29 | rail_300n_v gt 1e29 | rail_50n_v gt 1e29
  echo rail_clamp: zap measurement failed
  quit 1
end
echo "zap_peak_a = $&zap_peak_a"
echo "clamp_peak_a = $&clamp_peak_a"
echo "rail_50n_v = $&rail_50n_v"
echo "rail_peak_v = $&rail_peak_v"
echo "rail_300n_v = $&rail_300n_v"
rusage all
shell tclsh bench/cpu.tcl
quit 0
.endc
.end
