* vref_dac transfer at every code and settling after a code change
.include build/hdr/tt.spice
.include build/review/sc_hd.spice
.include build/xschem/vref_dac.spice
.include build/xschem/bias_gen.spice
.include build/xschem/preamp.spice

vddq vddq 0 {vdd}
vbit0 bit0 0 dc 0 pwl(0 0 0.2u 0 0.2001u {vdd} 1.2u {vdd} 2.2u {vdd} 2.2001u 0)
vbit1 bit1 0 dc 0 pwl(0 0 0.2u 0 0.2001u {vdd} 1.2u {vdd} 2.2u {vdd} 2.2001u 0)
vbit2 bit2 0 dc 0 pwl(0 0 0.2u 0 0.2001u {vdd} 1.2u {vdd} 2.2u {vdd} 2.2001u 0)
vbit3 bit3 0 dc 0 pwl(0 0 0.2u 0 0.2001u {vdd} 1.2u {vdd} 2.2u {vdd} 2.2001u 0)
vbit4 bit4 0 dc 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0 1.2u 0 1.2001u {vdd} 2.2u {vdd} 2.2001u 0)
xdrive0 bit0 0 0 vddq vddq code0 sky130_fd_sc_hd__inv_1
xdrive1 bit1 0 0 vddq vddq code1 sky130_fd_sc_hd__inv_1
xdrive2 bit2 0 0 vddq vddq code2 sky130_fd_sc_hd__inv_1
xdrive3 bit3 0 0 vddq vddq code3 sky130_fd_sc_hd__inv_1
xdrive4 bit4 0 0 vddq vddq code4 sky130_fd_sc_hd__inv_1
vmeter vddq vddq_dac 0
xdac code4 code3 code2 code1 code0 vref vddq_dac 0 vref_dac

* preamp on vref
vpd pd 0 0
xbias pd ib_pre ib_pre_dqs ib_line ib_line_dqs vddq 0 bias_gen
xdiode1 ib_pre_dqs ib_pre_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xdiode2 ib_line ib_line 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
xdiode3 ib_line_dqs ib_line_dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
vpad pad 0 1.26
xpre pad vref ib_pre outp outn vddq 0 preamp
cw_outp outp 0 20f
cw_outn outn 0 20f

.control
set num_threads=1
let level = vector(32)
let code = 0
let supply = 0
op
let supply = v(vddq)
set high = "$&supply"

while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let half = floor(rest / 2)
    if rest - 2 * half > 0.5
      alter vbit{$&bit} dc = 0
    else
      alter vbit{$&bit} dc = $high
    end
    let rest = half
    let bit = bit + 1
  end
  op
  let level[code] = v(vref)
  let code = code + 1
end
let lsb = 0.01 * supply
let ideal = supply * (0.55 + 0.01 * vector(32))
let inl = 1000 * abs(level - ideal)
let step = level[1,31] - level[0,30]
let dnl = 1000 * abs(step - lsb)
let v1 = vecmax(inl)
echo "inl_max_mv = $&v1"
let v1 = vecmax(dnl)
echo "dnl_max_mv = $&v1"
let v1 = level[15]
echo "vref_code15_v = $&v1"
let v1 = level[0]
echo "vref_code0_v = $&v1"
let v1 = level[31]
echo "vref_code31_v = $&v1"

tran 1n 3.2u
let t16 = -1
let t0 = -1
let t31 = -1
meas tran istring avg i(vmeter) from=0.1u to=0.19u
meas tran final16 find v(vref) at=1.19u
meas tran final0 find v(vref) at=2.19u
meas tran final31 find v(vref) at=3.19u
let target = final16 - 1m
meas tran t16 when v(vref)=$&target rise=1 from=0.2u
let target = final0 + 1m
meas tran t0 when v(vref)=$&target fall=1 from=1.2u
let target = final31 - 1m
meas tran t31 when v(vref)=$&target rise=1 from=2.2u
if t16 lt 0 | t0 lt 0 | t31 lt 0
  echo vref_dac: vref did not settle within 1 mV after a code change
  quit 1
end
let v1 = istring * 1e6
echo "string_current_ua = $&v1"
let v1 = (t16 - 0.2u) * 1e9
echo "settle_15_to_16_1mv_ns = $&v1"
let v1 = (t0 - 1.2u) * 1e9
echo "settle_16_to_0_1mv_ns = $&v1"
let v1 = (t31 - 2.2u) * 1e9
echo "settle_0_to_31_1mv_ns = $&v1"
quit 0
.endc
.end
