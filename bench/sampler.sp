* heiss_sampler testbench

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddq vddq 0 {vddq}

* clocks for the sampler and its opposite-edge neighbour
Vck ckd 0 pulse(0 {vdd} 1n 35p 35p 465p 1n)
Vckb ckbd 0 pulse({vdd} 0 1n 35p 35p 465p 1n)
Rck ckd clk 100
Rckb ckbd clkb 100

* terminated pin, level plus step
Vlevel pinl 0 dc 0.125
Vstep pins pinl dc 0 pulse(0 0 3.75n 20p 20p 0.96n 10n)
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
* deserialiser input and wire
Cq q 0 7f
Cqb qb 0 7f
Cq2 q2 0 7f
Cqb2 qb2 0 7f

.control
set num_threads=1

* reference operating point
op
let vinn = v(inn)
set vinn = "$&vinn"
let supply = v(vdd)
set vh = "$&supply"
let supplyq = v(ladder)
set vq = "$&supplyq"

* resolve and clock-to-q, overdrive -d, +d, -d on edges 3, 4, 5 after two edges of warm-up
* A wrong decision on any edge reports 1000 ps.
foreach d 0.002 0.02
  alter vlevel dc = $vinn
  alter @vstep[pulse] = [ -$d $d 3.75n 20p 20p 0.96n 10n ]
  tran 2p 5.6n
  meas tran first find v(q) at=3.49n
  meas tran second find v(q) at=4.49n
  meas tran third find v(q) at=5.49n
  meas tran tq trig v(clk) val=0.9 rise=4 targ v(q) val=0.9 td=4n rise=1
  let ok = 0
  if first < 0.9
    if second > 0.9
      if third < 0.9
        let ok = 1
      end
    end
  end
  let tqps = tq * 1e12
  if $d = 0.002
    meas tran innmax max v(inn) from=3n to=5.5n
    meas tran innmin min v(inn) from=3n to=5.5n
    let kick = 1000 * max(innmax - $vinn, $vinn - innmin)
    set kick = "$&kick"
    set resolve = "$&tqps"
    if ok = 0
      set resolve = 1000
    end
  else
    set clktoq = "$&tqps"
    if ok = 0
      set clktoq = 1000
    end
  end
end

* common mode checks at 0.02 V (code 0) and 0.28 V (code 63), ladder supply scaled
set corner = low
foreach scale 0.4 0.62222
  alter vladder dc = $scale
  if $corner = low
    alter vcode0 dc = 0
    alter vcode1 dc = 0
    alter vcode2 dc = 0
    alter vcode3 dc = 0
    alter vcode4 dc = 0
  else
    alter vcode5 dc = $vh
  end
  op
  let vcm = v(inn)
  alter vlevel dc = $&vcm
  alter @vstep[pulse] = [ -0.005 0.005 3.75n 20p 20p 0.96n 10n ]
  tran 2p 5.6n
  meas tran first find v(q) at=3.49n
  meas tran second find v(q) at=4.49n
  meas tran third find v(q) at=5.49n
  let ok = 0
  if first < 0.9
    if second > 0.9
      if third < 0.9
        let ok = 1
      end
    end
  end
  set cm_$corner = "$&ok"
  set corner = high
end
alter vladder dc = $vq
alter vcode0 dc = $vh
alter vcode1 dc = $vh
alter vcode2 dc = $vh
alter vcode3 dc = $vh
alter vcode4 dc = $vh
alter vcode5 dc = 0
op

* aperture, bisect the crossing time of a 40 mV step against edge 3 for offsets of -16, 0 and +16 mV
* The aperture is the spread of the crossing times between 10 % and 90 % of the step.
set amplitude = 0.02
foreach offset 0.016 0 -0.016
  let early = 2.85e-9
  let late = 3.15e-9
  let level = $vinn + $offset
  alter vlevel dc = $&level
  let n = 0
  while n < 8
    set n = "$&n"
    set early = "$&early"
    set late = "$&late"
    let middle = ($early + $late) / 2
    let start = middle - 10e-12
    set middle = "$&middle"
    alter @vstep[pulse] = [ -$amplitude $amplitude $&start 20p 20p 10n 20n ]
    tran 2p 3.5n
    meas tran decision find v(q) at=3.49n
    let early = $early
    let late = $late
    if decision > 0.9
      let early = $middle
    else
      let late = $middle
    end
    let n = $n + 1
  end
  let found = ((early + late) / 2 - 3.0175e-9) * 1e12
  set found_$offset = "$&found"
end
let aperture = $found_0.016 - $found_-0.016
let centre = $found_0

* report
echo "resolve_ps_2mv = $resolve"
echo "clk_to_q_ps_20mv = $clktoq"
echo "cm_low_ok = $cm_low"
echo "cm_high_ok = $cm_high"
echo "aperture_ps = $&aperture"
echo "aperture_centre_ps = $&centre"
echo "kickback_mv = $kick"
.endc
.end
