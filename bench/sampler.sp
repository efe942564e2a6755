* heiss_sampler testbench

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddq vddq 0 {vddq}

* clocks, one driver per sampler
* Shape the 1 GHz clocks from a sine, because pulse sources left two breakpoints one rounding step
* apart after about 15 ns and stopped the transient. The edges are 28 ps from 10% to 90%.
Bck ckd 0 v = v(vdd) * 0.5 * (1 + tanh(12.5 * sin(6.283185307e9 * (time - 18.5e-12))))
Bckb ckbd 0 v = v(vdd) * 0.5 * (1 - tanh(12.5 * sin(6.283185307e9 * (time - 18.5e-12))))
Rck ckd clk 100
Rckb ckbd clkb 100
Bcka cka_d 0 v = v(vdd) * 0.5 * (1 + tanh(12.5 * sin(6.283185307e9 * (time - 18.5e-12))))
Rcka1 cka_d cka1 100
Rcka2 cka_d cka2 100
Rcka3 cka_d cka3 100

* loop gains in volts per ns
* Give every stimulus as a B-source table of time, which sets no breakpoints, and end each table
* flat at 40 ns, because such a table extends its last segment and a loop then runs away.
* The trip-point loops slew at 3 mV a cycle, then halve their step every 2 ns down to 0.1 mV.
Blevelgain levelgain 0 v = pwl(time, 0, 0, 1n, 0, 1.01n, 3m, 9n, 3m, 11n, 1.5m, 13n, 0.75m, 15n, 0.37m, 17n, 0.18m, 19n, 0.1m, 21n, 0.1m, 21.01n, 0, 40n, 0)
Bfastgain fastgain 0 v = pwl(time, 0, 0, 1n, 0, 1.01n, 3m, 5n, 3m, 6n, 1.5m, 7n, 0.75m, 8n, 0.37m, 9n, 0.18m, 10n, 0.1m, 11n, 0.1m, 11.01n, 0, 40n, 0)
Btimegain timegain 0 v = pwl(time, 0, 0, 11.5n, 0, 11.52n, 6m, 17n, 6m, 18.5n, 3m, 20n, 1.5m, 21.5n, 0.75m, 23n, 0.4m, 24.5n, 0.2m, 31n, 0.2m, 40n, 0.2m)
Bstepon stepon 0 v = pwl(time, 0, 0, 11.5n, 0, 11.52n, 1, 40n, 1)

* decision pattern after the trip point is found
Bpattern pattern 0 v = pwl(time, 0, 0, 21.5n, 0, 21.52n, -2m, 23.5n, -2m, 23.52n, 2m, 25.5n, 2m, 25.52n, -2m, 26.5n, -2m, 26.52n, 2m, 27.5n, 2m, 27.52n, -2m, 28.5n, -2m, 28.52n, 20m, 29.5n, 20m, 29.52n, -20m, 30.5n, -20m, 30.52n, 0, 40n, 0)

* pin, trip-point loop on q
Vstart start 0 0.125
Racc acc start 1t
Cacc acc 0 1n
Bacc 0 acc i = v(levelgain) * tanh(20 * (0.9 - v(q)))
Bpin pins 0 v = v(acc) + v(pattern)
Rpin pins inp 25
Xpad inp vddq vss heiss_pad

* reference from the ladder at code 31, both samplers on it
Vladder ladder 0 {vddq}
Vcode0 c0 0 {vdd}
Vcode1 c1 0 {vdd}
Vcode2 c2 0 {vdd}
Vcode3 c3 0 {vdd}
Vcode4 c4 0 {vdd}
Vcode5 c5 0 0
Xvref c0 c1 c2 c3 c4 c5 inn ladder vdd vss heiss_vref

Xdut inp inn clk q qb vdd vss heiss_sampler
Xother inp inn clkb q2 qb2 vdd vss heiss_sampler

* aperture copies on 25 ohm, 40 mV steps with 5.5 ps edges at offsets of +16, 0 and -16 mV
* Each 0.4 ns step is the part of a 1 GHz sine above 0.309, so the source stays smooth wherever
* the timing loop moves it.
Vref1 ref1 0 0.125
Rref1 ref1 ina 25
Vap1start ap1start 0 0.125
Rap1 acc1 ap1start 1t
Cap1 acc1 0 1n
Bap1 0 acc1 i = v(fastgain) * tanh(20 * (0.9 - v(qa1)))
Vd1start d1start 0 0.575
Rd1 d1 d1start 1t
Cd1 d1 0 1n
Bd1 0 d1 i = v(timegain) * tanh(20 * (v(qa1) - 0.9))
Bs1 s1 0 v = v(acc1) + v(stepon) * (0.016 + 0.02 * tanh(67 * (sin(6.283185307e9 * (time - v(d1) * 1e-9 + 0.55e-9)) - 0.309017)))
Rs1 s1 inp1 25
Xap1 inp1 ina cka1 qa1 qab1 vdd vss heiss_sampler

Vap2start ap2start 0 0.125
Rap2 acc2 ap2start 1t
Cap2 acc2 0 1n
Bap2 0 acc2 i = v(fastgain) * tanh(20 * (0.9 - v(qa2)))
Vd2start d2start 0 0.575
Rd2 d2 d2start 1t
Cd2 d2 0 1n
Bd2 0 d2 i = v(timegain) * tanh(20 * (v(qa2) - 0.9))
Bs2 s2 0 v = v(acc2) + v(stepon) * (0.02 * tanh(67 * (sin(6.283185307e9 * (time - v(d2) * 1e-9 + 0.55e-9)) - 0.309017)))
Rs2 s2 inp2 25
Xap2 inp2 ina cka2 qa2 qab2 vdd vss heiss_sampler

Vap3start ap3start 0 0.125
Rap3 acc3 ap3start 1t
Cap3 acc3 0 1n
Bap3 0 acc3 i = v(fastgain) * tanh(20 * (0.9 - v(qa3)))
Vd3start d3start 0 0.575
Rd3 d3 d3start 1t
Cd3 d3 0 1n
Bd3 0 d3 i = v(timegain) * tanh(20 * (v(qa3) - 0.9))
Bs3 s3 0 v = v(acc3) + v(stepon) * (-0.016 + 0.02 * tanh(67 * (sin(6.283185307e9 * (time - v(d3) * 1e-9 + 0.55e-9)) - 0.309017)))
Rs3 s3 inp3 25
Xap3 inp3 ina cka3 qa3 qab3 vdd vss heiss_sampler

* deserialiser input and wire
Cq q 0 7f
Cqb qb 0 7f
Cq2 q2 0 7f
Cqb2 qb2 0 7f
Cqa1 qa1 0 7f
Cqab1 qab1 0 7f
Cqa2 qa2 0 7f
Cqab2 qab2 0 7f
Cqa3 qa3 0 7f
Cqab3 qab3 0 7f

.option klu

.control
set num_threads=1

* start the pin loop from the reference level
op
let vinn = v(inn)
set vinn = "$&vinn"
alter vstart dc = $vinn
echo "reference level $vinn V, running the transient"
tran 2p 30.6n 0 2p
echo "transient done, measuring"
let tend = time[length(time) - 1]

* offset and kickback from the settled trip-point loop
meas tran inpavg avg v(inp) from=17.0185n to=21.0185n
meas tran innavg avg v(inn) from=17.0185n to=21.0185n
meas tran innmax max v(inn) from=17.0185n to=21.0185n
meas tran innmin min v(inn) from=17.0185n to=21.0185n
let offset = (inpavg - innavg) * 1000
let kickback = (innmax - innmin) * 1000
let innshift = (innavg - $vinn) * 1000

* decisions after the trip point is found, q read half a period after each edge
compose want values 0 0 1 1 0 1 0 1 0
let resolve = 0
let clktoq = 0
let memory = 1
let cmlow = 1
let cmhigh = 1
let index = 0
foreach edge 22 23 24 25 26 27 28 29 30
  let wanted = want[$&index]
  let readat = ($edge + 0.51) * 1e-9
  meas tran qnow find v(q) at=$&readat
  let got = qnow gt 0.9
  if got ne wanted
    let memory = 0
  end
  if index > 0
    let before = index - 1
    if wanted ne want[$&before]
      let edgeat = ($edge - 0.1) * 1e-9
      let tclk = -1
      let tq = -1
      meas tran tclk when v(clk)=0.9 rise=1 td=$&edgeat
      meas tran tq when v(q)=0.9 cross=1 td=$&edgeat
      let delay = (tq - tclk) * 1e12
      if tq < 0
        let delay = 1000
      end
      if got ne wanted
        let delay = 1000
      end
      if index < 7
        if delay > resolve
          let resolve = delay
        end
      else
        if delay > clktoq
          let clktoq = delay
        end
      end
      echo "edge $edge: clock to q $&delay ps"
    end
  end
  let index = index + 1
end

* aperture from the three timing loops
meas tran dearly avg v(d1) from=27.0185n to=30.0185n
meas tran dcentre avg v(d2) from=27.0185n to=30.0185n
meas tran dlate avg v(d3) from=27.0185n to=30.0185n
let aperture = (dearly - dlate) * 1000
let centre = (dcentre - 0.5185) * 1000

* fail every figure of a transient that stopped early
if tend < 30.5e-9
  echo "transient stopped at $&tend s"
  let offset = 1000
  let memory = 0
  let resolve = 1000
  let aperture = 1000
  let kickback = 1000
end

* report
echo "offset_mv = $&offset"
echo "memory_ok = $&memory"
echo "resolve_ps_2mv = $&resolve"
echo "clk_to_q_ps_20mv = $&clktoq"
echo "aperture_ps = $&aperture"
echo "aperture_centre_ps = $&centre"
echo "kickback_mv = $&kickback"
echo "inn_shift_mv = $&innshift"
.endc
.end
