* delay

* supply
Vdd vdd 0 {vdd}

* code lines
Vc0 cs0 0 0
Vc1 cs1 0 0
Vc2 cs2 0 0
Vc3 cs3 0 0
Vc4 cs4 0 0
Vc5 cs5 0 0
Rc0 cs0 c0 100
Rc1 cs1 c1 100
Rc2 cs2 c2 100
Rc3 cs3 c3 100
Rc4 cs4 c4 100
Rc5 cs5 c5 100

* three 1 GHz cycles behind 50 ohm and two kit inverters
* The third cycle is measured, because the first edges after a static input see fully charged plates.
Vsrc src 0 PWL(0 0 100p 0 140p {vdd} 600p {vdd} 640p 0 1100p 0 1140p {vdd} 1600p {vdd} 1640p 0 2100p 0 2140p {vdd} 2600p {vdd} 2640p 0)
Rsrc src srcr 50
XA1 srcr a1 vdd 0 heiss_delay_inv
XA2 a1 in vdd 0 heiss_delay_inv

XDLY in c0 c1 c2 c3 c4 c5 out vdd 0 heiss_dly

* about 10 fF of clock buffer input
XL out ld vdd 0 heiss_delay_load

.subckt heiss_delay_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt heiss_delay_load a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.control
set num_threads=1
let half = @vdd[dc] / 2
let high = @vdd[dc]
let rise = vector(64)
let fall = vector(64)
let failures = 0
let last = 2.5e-9
let code = 0
while code < 64

  * set the code
  let lv0 = (code % 2) * high
  let lv1 = (floor(code / 2) % 2) * high
  let lv2 = (floor(code / 4) % 2) * high
  let lv3 = (floor(code / 8) % 2) * high
  let lv4 = (floor(code / 16) % 2) * high
  let lv5 = (floor(code / 32) % 2) * high
  alter vc0 dc = $&lv0
  alter vc1 dc = $&lv1
  alter vc2 dc = $&lv2
  alter vc3 dc = $&lv3
  alter vc4 dc = $&lv4
  alter vc5 dc = $&lv5

  * run past the third falling edge
  let stop = 2.62e-9 + 1.2 * last + 0.3e-9
  let tdr = -1
  let tdf = -1
  tran 10p $&stop
  set run = $curplot
  meas tran tdr trig v(in) val=$&half rise=3 targ v(out) val=$&half rise=3
  meas tran tdf trig v(in) val=$&half fall=3 targ v(out) val=$&half fall=3

  * keep both delays
  setplot const
  let rise[code] = {$run}.tdr
  let fall[code] = {$run}.tdf
  if rise[code] < 0
    let failures = failures + 1
  end
  if fall[code] < 0
    let failures = failures + 1
  end
  let last = vecmax(fall[code]) + 0.3e-9
  let rise_now = 1e12 * rise[code]
  let fall_now = 1e12 * fall[code]
  echo code $&code rise $&rise_now ps fall $&fall_now ps
  destroy $run
  let code = code + 1
end

* summarise
let step = rise[1,63] - rise[0,62]
let stepf = fall[1,63] - fall[0,62]
let range_ps = 1e12 * (rise[63] - rise[0])
let max_step_ps = 1e12 * max(vecmax(step), vecmax(stepf))
let min_step_ps = 1e12 * min(vecmin(step), vecmin(stepf))
let duty_error_ps = 1e12 * vecmax(abs(rise - fall))
if failures > 0
  echo delay measurement failed at $&failures edges
  let range_ps = -1
  let min_step_ps = -1000
end
echo "range_ps = $&range_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "duty_error_ps = $&duty_error_ps"
.endc
.end
