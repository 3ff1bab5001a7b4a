* sampler, strobe tree and deser8 review
.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
source bench/review/sampler_tb.cir
option klu
tran 10p 71.5n
let half = 0.5 * v(VDDQ)[0]
let dy = v(y) - v(yb)
let dd = v(da) - v(dab)
let de = v(ep) - v(en)

* insertion delays, mid pattern
let tdr = -1
let tdf = -1
let tsr = -1
let tsbr = -1
meas tran tdr trig dd val=0 rise=1 td=12.26n targ dy val=0 rise=1 td=12.26n
meas tran tdf trig dd val=0 fall=1 td=12.26n targ dy val=0 fall=1 td=12.26n
meas tran tsr trig v(sa) val=$&half rise=1 td=12n targ v(clk) val=$&half rise=1 td=12n
meas tran tsbr trig v(sab) val=$&half rise=1 td=12n targ v(clkb) val=$&half rise=1 td=12n
if tdr lt 0 | tdf lt 0 | tsr lt 0 | tsbr lt 0
  echo sampler: an insertion delay measurement failed
  quit 1
end
let data_delay_ps = 0.5e12 * (tdr + tdf)
let strobe_delay_ps = 0.5e12 * (tsr + tsbr)
let path_offset_ps = data_delay_ps - strobe_delay_ps
echo data_delay_ps = $&data_delay_ps
echo strobe_delay_ps = $&strobe_delay_ps
echo path_offset_ps = $&path_offset_ps

* clk edge rates at the sampler and data at its inputs
let t1 = 0.2 * v(VDDQ)[0]
let t2 = 0.8 * v(VDDQ)[0]
meas tran clk_rise trig v(clk) val=$&t1 rise=1 td=12n targ v(clk) val=$&t2 rise=1 td=12n
meas tran data_rise trig v(y) val=$&t1 rise=1 td=12.26n targ v(y) val=$&t2 rise=1 td=12.26n
let clk_rise_ps = 1e12 * clk_rise
let data_rise_ps = 1e12 * data_rise
echo clk_rise_20_80_ps = $&clk_rise_ps
echo data_rise_20_80_ps = $&data_rise_ps

* ck250 delay from the clk edge it follows
let tck = -1
let tclk = -1
meas tran tck when v(ck250)=$&half rise=2
let tw = tck - 0.9n
meas tran tclk when v(clk)=$&half rise=1 td=$&tw
let ck250_delay_ps = 1e12 * (tck - tclk)
echo ck250_delay_ps = $&ck250_delay_ps

* word check, q sampled on ck250 falling edges
* pattern bit j is taken on sampler edge j, which lies j x 500 ps after the first clk edge
compose sent values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1
let clk_first = -1
meas tran clk_first when v(clk)=$&half rise=1
let nw = 0
let got = vector(96)
let launch = vector(12)
let n = 2
while n le 12
  let tf = -1
  let tl = -1
  meas tran tf when v(ck250)=$&half fall=$&n
  let tw = tf - 2.4n
  meas tran tl when v(ck250)=$&half rise=1 td=$&tw
  let jl = floor((tl - clk_first) / 1n) * 2
  if tf gt 0 & jl - 1 lt 64
    let launch[nw] = jl
    let i = 0
    while i lt 8
      let qv = 0
      meas tran qv find v(q$&i) at=$&tf
      let got[8 * nw + i] = qv gt half
      let i = i + 1
    end
    let nw = nw + 1
  end
  let n = n + 1
end

* find how many edges before the launching clk edge q[0] was taken
let best = -1
let o = 1
while o le 16
  let ok = 0
  let checked = 0
  let m = 0
  while m lt nw
    let j0 = launch[m] - o
    if j0 ge 0 & j0 + 7 lt 64
      let i = 0
      while i lt 8
        let checked = checked + 1
        let ok = ok + (got[8 * m + i] eq sent[j0 + i])
        let i = i + 1
      end
    end
    let m = m + 1
  end
  if checked ge 32 & ok eq checked
    let best = o
    let bits_checked = checked
  end
  let o = o + 1
end
let word_order_ok = best gt 0
echo word_order_ok = $&word_order_ok
if best gt 0
  echo word_bits_checked = $&bits_checked
  echo q0_edges_before_launch = $&best
end

* q settles after ck250 rising
let tqr = -1
let tcr = -1
meas tran tcr when v(ck250)=$&half rise=4
let i = 0
let q_after_ck250_ps = 0
while i lt 8
  let tqr = -1
  meas tran tqr when v(q$&i)=$&half cross=1 td=$&tcr
  if tqr gt 0 & tqr lt tcr + 2n
    let dq = 1e12 * (tqr - tcr)
    if dq gt q_after_ck250_ps
      let q_after_ck250_ps = dq
    end
  end
  let i = i + 1
end
echo q_after_ck250_ps = $&q_after_ck250_ps

* aperture sweep on the even sampler, one data edge a clk period
let ntrial = 36
let xs = vector(ntrial)
let tcq = vector(ntrial)
let newval = vector(ntrial)
let k = 0
let prev = 0
while k lt ntrial
  let tw = 35n + k * 1n - 0.3n
  let tc = -1
  let tx = -1
  let to = -1
  meas tran tc when v(clk)=$&half rise=1 td=$&tw
  meas tran tx when dy=0 cross=1 td=$&tw
  let xs[k] = 1e12 * (tx - tc)
  let tr = tc + 0.7n
  let dv = 0
  meas tran dv find v(ep) at=$&tr
  let dec = dv gt half
  let newval[k] = dec eq ((k % 2) eq 0)
  let tcq[k] = -1
  if dec ne prev
    meas tran to when de=0 cross=1 td=$&tc
    let tcq[k] = 1e12 * (to - tc)
  end
  let prev = dec
  let k = k + 1
end
let tcq_rise = tcq[0]
let tcq_fall = tcq[1]
let clk_to_q_ps = 0.5 * (tcq_rise + tcq_fall)
echo clk_to_q_rise_ps = $&tcq_rise
echo clk_to_q_fall_ps = $&tcq_fall
echo clk_to_q_ps = $&clk_to_q_ps

* setup and hold at 10 % clk-to-q push-out, flip is the latest data crossing still taken
let setup_ps = 1000
let hold_ps = 1000
let flip_ps = 1000
let k = 0
while k lt ntrial
  let limit = 1.1 * tcq_rise
  if (k % 2) eq 1
    let limit = 1.1 * tcq_fall
  end
  if newval[k] eq 1 & tcq[k] gt 0 & tcq[k] le limit
    let setup_ps = -xs[k]
  end
  if newval[k] eq 1
    let flip_ps = xs[k]
  end
  let k = k + 1
end
let k = ntrial - 1
while k ge 0
  let limit = 1.1 * tcq_fall
  if (k % 2) eq 1
    let limit = 1.1 * tcq_rise
  end
  if newval[k] eq 0 & tcq[k] gt 0 & tcq[k] le limit
    let hold_ps = xs[k]
  end
  let k = k - 1
end
let aperture_ps = setup_ps + hold_ps
echo flip_ps = $&flip_ps
echo setup_ps = $&setup_ps
echo hold_ps = $&hold_ps
echo aperture_ps = $&aperture_ps
echo aperture_step_ps = 4
if word_order_ok eq 0
  echo sampler: deser8 words do not match the pattern
  quit 1
end
.endc
.end
