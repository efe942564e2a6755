* heiss_vref testbench

* supplies, the block's VDD on its own source
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vddq vddq 0 {vddq}
Vss vss 0 0

* code bits step from code 0 to code 63 at 5 ns and back at 30 ns
Vc0 c0d 0 dc 0 pulse(0 {vdd} 5n 50p 50p 25n 200n)
Vc1 c1d 0 dc 0 pulse(0 {vdd} 5n 50p 50p 25n 200n)
Vc2 c2d 0 dc 0 pulse(0 {vdd} 5n 50p 50p 25n 200n)
Vc3 c3d 0 dc 0 pulse(0 {vdd} 5n 50p 50p 25n 200n)
Vc4 c4d 0 dc 0 pulse(0 {vdd} 5n 50p 50p 25n 200n)
Vc5 c5d 0 dc 0 pulse(0 {vdd} 5n 50p 50p 25n 200n)
Rc0 c0d c0 200
Rc1 c1d c1 200
Rc2 c2d c2 200
Rc3 c3d c3 200
Rc4 c4d c4 200
Rc5 c5d c5 200

Xvref c0 c1 c2 c3 c4 c5 vref vddq vddr vss heiss_vref

* both samplers of the pin clock on vref
Vck ckd 0 pulse(0 {vdd} 1n 35p 35p 465p 1n)
Vckb ckbd 0 pulse({vdd} 0 1n 35p 35p 465p 1n)
Rck ckd ck1g 100
Rckb ckbd ck1gb 100
Vpin pind 0 {vddq/4}
Rpin pind pin 25
Xpad pin vddq vss heiss_pad
Xrise pin vref ck1g qr qrb vdd vss heiss_sampler
Xfall pin vref ck1gb qf qfb vdd vss heiss_sampler

* deserialiser input and wire
Cqr qr 0 7f
Cqrb qrb 0 7f
Cqf qf 0 7f
Cqfb qfb 0 7f

.control
set num_threads=1

* sweep every code at DC
echo sweeping 64 codes at DC
op
let supply = v(vdd)
set vh = "$&supply"
set stepmin = 1
set stepmax = 0
set previous = 0
set final0 = 0
set final63 = 0
let code = 0
while code < 64
  set codenow = "$&code"
  let bits = code
  foreach src vc0 vc1 vc2 vc3 vc4 vc5
    let level = $vh * (bits - 2 * floor(bits / 2))
    alter $src dc = $&level
    let bits = floor(bits / 2)
  end
  op
  let now = v(vref)
  let step = now - $previous
  let stepmin = $stepmin
  let stepmax = $stepmax
  if $codenow = 0
    set final0 = "$&now"
  else
    if step < stepmin
      set stepmin = "$&step"
    end
    if step > stepmax
      set stepmax = "$&step"
    end
  end
  set previous = "$&now"
  let code = $codenow + 1
end
set final63 = "$previous"
let lsb = ($final63 - $final0) / 63
set lsbnow = "$&lsb"
let code0mv = $final0 * 1000
let code63mv = $final63 * 1000
let stepminmv = $stepmin * 1000
let stepmaxmv = $stepmax * 1000
echo "vref_code0_mv = $&code0mv"
echo "vref_code63_mv = $&code63mv"
echo "step_min_mv = $&stepminmv"
echo "step_max_mv = $&stepmaxmv"

* static currents at code 63
let ivddq = -@vddq[i] * 1e6
let ivdd = -@vddr[i] * 1e6
echo "ladder_ua = $&ivddq"
echo "vref_vdd_ua = $&ivdd"

* step up and down with both samplers clocking
foreach src vc0 vc1 vc2 vc3 vc4 vc5
  alter $src dc = 0
end
echo stepping code 0 to 63 at 5 ns and back at 30 ns
tran 10p 40n 0 5p

* check that the transient ran to the end
let failures = 0
if vecmax(time) lt 39.99n
  let failures = failures + 1
  echo transient stopped early
end

* ripple from 25 to 30 ns at code 63
let window = (time ge 25n) * (time le 30n)
let ripplemax = vecmax(v(vref) * window)
let ripplemin = vecmin(v(vref) + (1 - window))

* take the last sample outside 1 LSB of each final level
let outup = (abs(v(vref) - $final63) gt $lsbnow) * (time lt 30n)
let outdown = (abs(v(vref) - $final0) gt $lsbnow) * (time gt 30n)
let settleup = (vecmax(time * outup) - 5n) * 1e9
let settledown = (vecmax(time * outdown) - 30n) * 1e9
if vecmax(time * outdown) ge 39.9n
  let failures = failures + 1
  echo vref never settles after the step down
end
let ripple = (ripplemax - ripplemin) * 1000
echo "settle_ns = $&settleup"
echo "settle_down_ns = $&settledown"
echo "vref_ripple_mv = $&ripple"
echo "failed_measures = $&failures"
.endc
.end
