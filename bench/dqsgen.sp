* dqsgen testbench

* supplies, the strobe generators on their own meter
Vvdd vdd 0 {vdd}
Vgen vddg 0 {vdd}
Vvss vss 0 0

* clock phases, all rising edges at 0 mod 4 ns, 40 ps edges behind 100 ohm
V250 s250 0 PULSE({vdd} 0 1.98n 40p 40p 1.96n 4n)
V500 s500 0 PULSE({vdd} 0 0.98n 40p 40p 0.96n 2n)
V1G s1g 0 PULSE({vdd} 0 0.48n 40p 40p 0.46n 1n)
R250 s250 ph250 100
R500 s500 ph500 100
R1G s1g ph1g 100

* static 10101010 words, d0 first
VHI shi 0 {vdd}
RD0 shi d0 100
RD2 shi d2 100
RD4 shi d4 100
RD6 shi d6 100
RD1 vss d1 100
RD3 vss d3 100
RD5 vss d5 100
RD7 vss d7 100

* write enable, 100 ps edges at phases that do not follow the clocks
* Two of the edges fall within 50 ps of a ck1g rising edge at typical, where the first latch closes.
VEN sen 0 PWL(0 0 8.163n 0 8.263n {vdd} 15.171n {vdd} 15.271n 0 20.589n 0 20.689n {vdd}
+ 27.93n {vdd} 28.03n 0 31.04n 0 31.14n {vdd} 36.66n {vdd} 36.76n 0)
REN sen en 100

* clock buffer and its route to the strobe pair
XCK ph250 ph500 ph1g ck250 ck250b ck500 ck500b ck1g ck1gb vdd vss heiss_clkbuf
CR1 ck1g vss 15f ; wire estimate, 100 um to the strobe pair
CR2 ck1gb vss 15f ; wire estimate, 100 um to the strobe pair

* serialiser, the reference stream
XSER d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb qs qds vdd vss heiss_ser8

* true and complement strobe generators
XGT en ck1g ck1gb qt qdt vddg vss heiss_dqsgen
XGC en ck1gb ck1g qc qdc vddg vss heiss_dqsgen

* predriver inputs
* The predriver is being reworked, so each output carries a capacitor equal to its din or
* dind input (6 fF of gate) plus 5 fF of wire instead of the predriver itself.
CLS qs vss 11f
CLDS qds vss 11f
CLT qt vss 11f
CLDT qdt vss 11f
CLC qc vss 11f
CLDC qdc vss 11f

.control
set num_threads=1
tran 1p 40n 0 5p
let vhigh = mean(v(vdd))
let half = vhigh/2
let low20 = 0.2*vhigh
let high80 = 0.8*vhigh

* measure the clocks on their shared load after 8 ns
let ck_rise_ps = -1
let ck_fall_ps = -1
let ck_duty_ps = 1000
let ck_skew_ps = 1000
let tckr = -1
let tckf = -1
let tckbf = -1
let tr1 = -1
let tf1 = -1
meas tran tckr when v(ck1g)=half rise=1 td=8n
meas tran tckf when v(ck1g)=half fall=1 td=$&tckr
meas tran tckbf when v(ck1gb)=half fall=1 td=8n
meas tran tr1 trig v(ck1g) val=low20 rise=1 td=8n targ v(ck1g) val=high80 rise=1 td=8n
meas tran tf1 trig v(ck1g) val=high80 fall=1 td=8n targ v(ck1g) val=low20 fall=1 td=8n
if (tckr gt 0) & (tckf gt 0) & (tckbf gt 0) & (tr1 gt 0) & (tf1 gt 0)
  let ck_rise_ps = tr1*1e12
  let ck_fall_ps = tf1*1e12
  let ck_duty_ps = (tckf - tckr - 500p)*1e12
  let ck_skew_ps = (tckr - tckbf)*1e12
end

* compare each strobe edge with the serialiser edge it stands for, en steady high from 11 to 15 ns
* The complement rises when the serialiser falls.
let skew_t_rise = 0
let skew_t_fall = 0
let skew_c_rise = 0
let skew_c_fall = 0
let skew_dt = 0
let skew_dc = 0
let high_t = 0
let high_c = 0
let high_s = 0
let count = 0
let failed = 0
let k = 1
while k <= 4
  let tsr = -1
  let tsf = -1
  let ttr = -1
  let ttf = -1
  let tcr = -1
  let tcf = -1
  let tcn = -1
  let tdsr = -1
  let tdtr = -1
  let tdcf = -1
  meas tran tsr when v(qs)=half rise=$&k td=11n
  meas tran tsf when v(qs)=half fall=1 td=$&tsr
  if (tsr lt 0) | (tsf lt 0)
    let failed = 1
    break
  end
  let t0 = tsr - 200p
  let t1 = tsf - 200p
  meas tran ttr when v(qt)=half rise=1 td=$&t0
  meas tran ttf when v(qt)=half fall=1 td=$&t1
  meas tran tcr when v(qc)=half rise=1 td=$&t1
  meas tran tcf when v(qc)=half fall=1 td=$&t0
  meas tran tcn when v(qc)=half fall=1 td=$&tcr
  meas tran tdsr when v(qds)=half rise=1 td=$&t1
  meas tran tdtr when v(qdt)=half rise=1 td=$&t1
  meas tran tdcf when v(qdc)=half fall=1 td=$&t1
  if (ttr lt 0) | (ttf lt 0) | (tcr lt 0) | (tcf lt 0) | (tcn lt 0) | (tdsr lt 0) | (tdtr lt 0) | (tdcf lt 0)
    let failed = 1
    break
  end
  let skew_t_rise = skew_t_rise + ttr - tsr
  let skew_t_fall = skew_t_fall + ttf - tsf
  let skew_c_rise = skew_c_rise + tcr - tsf
  let skew_c_fall = skew_c_fall + tcf - tsr
  let skew_dt = skew_dt + tdtr - tdsr
  let skew_dc = skew_dc + tdcf - tdsr
  let high_t = high_t + ttf - ttr
  let high_c = high_c + tcn - tcr
  let high_s = high_s + tsf - tsr
  let count = count + 1
  let k = k + 1
end
if failed
  echo edge search failed
  let count = 1
  let skew_t_rise = 1
  let skew_t_fall = 1
  let skew_c_rise = 1
  let skew_c_fall = 1
  let skew_dt = 1
  let skew_dc = 1
  let high_t = 1
  let high_c = 1
  let high_s = 1
end
let skew_t_rise_ps = skew_t_rise/count*1e12
let skew_t_fall_ps = skew_t_fall/count*1e12
let skew_c_rise_ps = skew_c_rise/count*1e12
let skew_c_fall_ps = skew_c_fall/count*1e12
let skew_qd_t_ps = skew_dt/count*1e12
let skew_qd_c_ps = skew_dc/count*1e12
* duty error is half the difference of high and low time
let duty_t_ps = (high_t/count - 500p)*1e12
let duty_c_ps = (high_c/count - 500p)*1e12
let duty_ser_ps = (high_s/count - 500p)*1e12

* measure 20-80 % edges of both strobes and the serialiser
let q_rise_ps = -1
let q_fall_ps = -1
let qs_rise_ps = -1
let qs_fall_ps = -1
let tr1 = -1
let tf1 = -1
let tr2 = -1
let tf2 = -1
let tr3 = -1
let tf3 = -1
meas tran tr1 trig v(qt) val=low20 rise=1 td=12n targ v(qt) val=high80 rise=1 td=12n
meas tran tf1 trig v(qt) val=high80 fall=1 td=12n targ v(qt) val=low20 fall=1 td=12n
meas tran tr2 trig v(qc) val=low20 rise=1 td=12n targ v(qc) val=high80 rise=1 td=12n
meas tran tf2 trig v(qc) val=high80 fall=1 td=12n targ v(qc) val=low20 fall=1 td=12n
meas tran tr3 trig v(qs) val=low20 rise=1 td=12n targ v(qs) val=high80 rise=1 td=12n
meas tran tf3 trig v(qs) val=high80 fall=1 td=12n targ v(qs) val=low20 fall=1 td=12n
if (tr1 gt 0) & (tf1 gt 0) & (tr2 gt 0) & (tf2 gt 0) & (tr3 gt 0) & (tf3 gt 0)
  let q_rise_ps = max(tr1, tr2)*1e12
  let q_fall_ps = max(tf1, tf2)*1e12
  let qs_rise_ps = tr3*1e12
  let qs_fall_ps = tf3*1e12
end

* write every generator output for the runt count in bench/dqsgen_post.py
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata dqsgen_outputs.txt v(vdd) v(qt) v(qc) v(qdt) v(qdc)

* check that q is held low once en has been low for 3 ns
let idle_low_v = 0
let va = 0
let vb = 0
meas tran va max v(qt) from=18.3n to=20.6n
meas tran vb max v(qc) from=18.3n to=20.6n
let idle_low_v = max(va, vb)
meas tran va max v(qdt) from=18.3n to=20.6n
meas tran vb max v(qdc) from=18.3n to=20.6n
let idle_low_v = max(idle_low_v, max(va, vb))

* average current of both generators while they toggle
let igen = 0
meas tran igen avg i(Vgen) from=11n to=15n
let ivdd_gen_ma = -igen*1e3

echo "skew_t_rise_ps = $&skew_t_rise_ps"
echo "skew_t_fall_ps = $&skew_t_fall_ps"
echo "skew_c_rise_ps = $&skew_c_rise_ps"
echo "skew_c_fall_ps = $&skew_c_fall_ps"
echo "skew_qd_t_ps = $&skew_qd_t_ps"
echo "skew_qd_c_ps = $&skew_qd_c_ps"
echo "q_rise_ps = $&q_rise_ps"
echo "q_fall_ps = $&q_fall_ps"
echo "qs_rise_ps = $&qs_rise_ps"
echo "qs_fall_ps = $&qs_fall_ps"
echo "duty_t_ps = $&duty_t_ps"
echo "duty_c_ps = $&duty_c_ps"
echo "duty_ser_ps = $&duty_ser_ps"
echo "idle_low_v = $&idle_low_v"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "ck_duty_ps = $&ck_duty_ps"
echo "ck_skew_ps = $&ck_skew_ps"
echo "ivdd_gen_ma = $&ivdd_gen_ma"
.endc

.end
