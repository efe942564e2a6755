* heiss_vref testbench

* supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vss vss 0 0

* code bits step from code 0 to code 63 at 5 ns
Vc0 c0d 0 dc 0 pulse(0 {vdd} 5n 50p 50p 1 2)
Vc1 c1d 0 dc 0 pulse(0 {vdd} 5n 50p 50p 1 2)
Vc2 c2d 0 dc 0 pulse(0 {vdd} 5n 50p 50p 1 2)
Vc3 c3d 0 dc 0 pulse(0 {vdd} 5n 50p 50p 1 2)
Vc4 c4d 0 dc 0 pulse(0 {vdd} 5n 50p 50p 1 2)
Vc5 c5d 0 dc 0 pulse(0 {vdd} 5n 50p 50p 1 2)
Rc0 c0d c0 200
Rc1 c1d c1 200
Rc2 c2d c2 200
Rc3 c3d c3 200
Rc4 c4d c4 200
Rc5 c5d c5 200

Xvref c0 c1 c2 c3 c4 c5 vref vddq vdd vss heiss_vref

* both samplers of the pin clock on inn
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
op
let supply = v(vdd)
set vh = "$&supply"
set lsbmin = 1
set lsbmax = 0
set previous = 0
set code0 = 0
set code63 = 0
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
  let lsbmin = $lsbmin
  let lsbmax = $lsbmax
  if $codenow = 0
    set code0 = "$&now"
  else
    if step < lsbmin
      set lsbmin = "$&step"
    end
    if step > lsbmax
      set lsbmax = "$&step"
    end
  end
  if $codenow = 63
    set code63 = "$&now"
  end
  set previous = "$&now"
  let code = $codenow + 1
end
let code0mv = $code0 * 1000
let code63mv = $code63 * 1000
let stepminmv = $lsbmin * 1000
let stepmaxmv = $lsbmax * 1000
echo "vref_code0_mv = $&code0mv"
echo "vref_code63_mv = $&code63mv"
echo "step_min_mv = $&stepminmv"
echo "step_max_mv = $&stepmaxmv"

* step from code 0 to code 63 with the samplers clocking
foreach src vc0 vc1 vc2 vc3 vc4 vc5
  alter $src dc = 0
end
let lsb = ($code63 - $code0) / 63
let target = $code63 - lsb
set target = "$&target"
tran 10p 40n
meas tran tcross when v(vref)=$target cross=last
meas tran ripplemax max v(vref) from=35n to=40n
meas tran ripplemin min v(vref) from=35n to=40n
meas tran iladder avg i(vddq) from=35n to=40n
let settle = (tcross - 5e-9) * 1e9
echo "settle_ns = $&settle"
let ripple = (ripplemax - ripplemin) * 1000
let ladderua = -iladder * 1e6
echo "vref_ripple_mv = $&ripple"
echo "ladder_ua = $&ladderua"
.endc
.end
