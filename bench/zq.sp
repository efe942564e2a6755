* heiss_zq replica, divider, sampler offset and compares

* Supplies
* The supply nets carry other names than vdd and vddq, because ngspice replaces a node past the 99th of an instance line by the parameter of the same name.
Vvdd vdd_zq 0 {vdd}
Vvddq vddq_zq 0 {vddq}

* Code bits
* Each thermometer bit follows one code level, so a loop sets a code with one alter.
Vup_code up_code 0 0
Vdown_code down_code 0 0
Bpuc0 pucs0 0 V = v(up_code) > 0.5 ? {vdd} : 0
Rpuc0 pucs0 puc0 100
Bpuc1 pucs1 0 V = v(up_code) > 1.5 ? {vdd} : 0
Rpuc1 pucs1 puc1 100
Bpuc2 pucs2 0 V = v(up_code) > 2.5 ? {vdd} : 0
Rpuc2 pucs2 puc2 100
Bpuc3 pucs3 0 V = v(up_code) > 3.5 ? {vdd} : 0
Rpuc3 pucs3 puc3 100
Bpuc4 pucs4 0 V = v(up_code) > 4.5 ? {vdd} : 0
Rpuc4 pucs4 puc4 100
Bpuc5 pucs5 0 V = v(up_code) > 5.5 ? {vdd} : 0
Rpuc5 pucs5 puc5 100
Bpuc6 pucs6 0 V = v(up_code) > 6.5 ? {vdd} : 0
Rpuc6 pucs6 puc6 100
Bpuc7 pucs7 0 V = v(up_code) > 7.5 ? {vdd} : 0
Rpuc7 pucs7 puc7 100
Bpuc8 pucs8 0 V = v(up_code) > 8.5 ? {vdd} : 0
Rpuc8 pucs8 puc8 100
Bpuc9 pucs9 0 V = v(up_code) > 9.5 ? {vdd} : 0
Rpuc9 pucs9 puc9 100
Bpuc10 pucs10 0 V = v(up_code) > 10.5 ? {vdd} : 0
Rpuc10 pucs10 puc10 100
Bpuc11 pucs11 0 V = v(up_code) > 11.5 ? {vdd} : 0
Rpuc11 pucs11 puc11 100
Bpuc12 pucs12 0 V = v(up_code) > 12.5 ? {vdd} : 0
Rpuc12 pucs12 puc12 100
Bpuc13 pucs13 0 V = v(up_code) > 13.5 ? {vdd} : 0
Rpuc13 pucs13 puc13 100
Bpuc14 pucs14 0 V = v(up_code) > 14.5 ? {vdd} : 0
Rpuc14 pucs14 puc14 100
Bpuc15 pucs15 0 V = v(up_code) > 15.5 ? {vdd} : 0
Rpuc15 pucs15 puc15 100
Bpuc16 pucs16 0 V = v(up_code) > 16.5 ? {vdd} : 0
Rpuc16 pucs16 puc16 100
Bpuc17 pucs17 0 V = v(up_code) > 17.5 ? {vdd} : 0
Rpuc17 pucs17 puc17 100
Bpuc18 pucs18 0 V = v(up_code) > 18.5 ? {vdd} : 0
Rpuc18 pucs18 puc18 100
Bpuc19 pucs19 0 V = v(up_code) > 19.5 ? {vdd} : 0
Rpuc19 pucs19 puc19 100
Bpuc20 pucs20 0 V = v(up_code) > 20.5 ? {vdd} : 0
Rpuc20 pucs20 puc20 100
Bpuc21 pucs21 0 V = v(up_code) > 21.5 ? {vdd} : 0
Rpuc21 pucs21 puc21 100
Bpuc22 pucs22 0 V = v(up_code) > 22.5 ? {vdd} : 0
Rpuc22 pucs22 puc22 100
Bpuc23 pucs23 0 V = v(up_code) > 23.5 ? {vdd} : 0
Rpuc23 pucs23 puc23 100
Bpuc24 pucs24 0 V = v(up_code) > 24.5 ? {vdd} : 0
Rpuc24 pucs24 puc24 100
Bpuc25 pucs25 0 V = v(up_code) > 25.5 ? {vdd} : 0
Rpuc25 pucs25 puc25 100
Bpuc26 pucs26 0 V = v(up_code) > 26.5 ? {vdd} : 0
Rpuc26 pucs26 puc26 100
Bpuc27 pucs27 0 V = v(up_code) > 27.5 ? {vdd} : 0
Rpuc27 pucs27 puc27 100
Bpuc28 pucs28 0 V = v(up_code) > 28.5 ? {vdd} : 0
Rpuc28 pucs28 puc28 100
Bpuc29 pucs29 0 V = v(up_code) > 29.5 ? {vdd} : 0
Rpuc29 pucs29 puc29 100
Bpuc30 pucs30 0 V = v(up_code) > 30.5 ? {vdd} : 0
Rpuc30 pucs30 puc30 100
Bpuc31 pucs31 0 V = v(up_code) > 31.5 ? {vdd} : 0
Rpuc31 pucs31 puc31 100
Bpuc32 pucs32 0 V = v(up_code) > 32.5 ? {vdd} : 0
Rpuc32 pucs32 puc32 100
Bpuc33 pucs33 0 V = v(up_code) > 33.5 ? {vdd} : 0
Rpuc33 pucs33 puc33 100
Bpuc34 pucs34 0 V = v(up_code) > 34.5 ? {vdd} : 0
Rpuc34 pucs34 puc34 100
Bpuc35 pucs35 0 V = v(up_code) > 35.5 ? {vdd} : 0
Rpuc35 pucs35 puc35 100
Bpuc36 pucs36 0 V = v(up_code) > 36.5 ? {vdd} : 0
Rpuc36 pucs36 puc36 100
Bpuc37 pucs37 0 V = v(up_code) > 37.5 ? {vdd} : 0
Rpuc37 pucs37 puc37 100
Bpuc38 pucs38 0 V = v(up_code) > 38.5 ? {vdd} : 0
Rpuc38 pucs38 puc38 100
Bpuc39 pucs39 0 V = v(up_code) > 39.5 ? {vdd} : 0
Rpuc39 pucs39 puc39 100
Bpuc40 pucs40 0 V = v(up_code) > 40.5 ? {vdd} : 0
Rpuc40 pucs40 puc40 100
Bpuc41 pucs41 0 V = v(up_code) > 41.5 ? {vdd} : 0
Rpuc41 pucs41 puc41 100
Bpuc42 pucs42 0 V = v(up_code) > 42.5 ? {vdd} : 0
Rpuc42 pucs42 puc42 100
Bpuc43 pucs43 0 V = v(up_code) > 43.5 ? {vdd} : 0
Rpuc43 pucs43 puc43 100
Bpuc44 pucs44 0 V = v(up_code) > 44.5 ? {vdd} : 0
Rpuc44 pucs44 puc44 100
Bpuc45 pucs45 0 V = v(up_code) > 45.5 ? {vdd} : 0
Rpuc45 pucs45 puc45 100
Bpuc46 pucs46 0 V = v(up_code) > 46.5 ? {vdd} : 0
Rpuc46 pucs46 puc46 100
Bpuc47 pucs47 0 V = v(up_code) > 47.5 ? {vdd} : 0
Rpuc47 pucs47 puc47 100
Bpdc0 pdcs0 0 V = v(down_code) > 0.5 ? {vdd} : 0
Rpdc0 pdcs0 pdc0 100
Bpdc1 pdcs1 0 V = v(down_code) > 1.5 ? {vdd} : 0
Rpdc1 pdcs1 pdc1 100
Bpdc2 pdcs2 0 V = v(down_code) > 2.5 ? {vdd} : 0
Rpdc2 pdcs2 pdc2 100
Bpdc3 pdcs3 0 V = v(down_code) > 3.5 ? {vdd} : 0
Rpdc3 pdcs3 pdc3 100
Bpdc4 pdcs4 0 V = v(down_code) > 4.5 ? {vdd} : 0
Rpdc4 pdcs4 pdc4 100
Bpdc5 pdcs5 0 V = v(down_code) > 5.5 ? {vdd} : 0
Rpdc5 pdcs5 pdc5 100
Bpdc6 pdcs6 0 V = v(down_code) > 6.5 ? {vdd} : 0
Rpdc6 pdcs6 pdc6 100
Bpdc7 pdcs7 0 V = v(down_code) > 7.5 ? {vdd} : 0
Rpdc7 pdcs7 pdc7 100
Bpdc8 pdcs8 0 V = v(down_code) > 8.5 ? {vdd} : 0
Rpdc8 pdcs8 pdc8 100
Bpdc9 pdcs9 0 V = v(down_code) > 9.5 ? {vdd} : 0
Rpdc9 pdcs9 pdc9 100
Bpdc10 pdcs10 0 V = v(down_code) > 10.5 ? {vdd} : 0
Rpdc10 pdcs10 pdc10 100
Bpdc11 pdcs11 0 V = v(down_code) > 11.5 ? {vdd} : 0
Rpdc11 pdcs11 pdc11 100
Bpdc12 pdcs12 0 V = v(down_code) > 12.5 ? {vdd} : 0
Rpdc12 pdcs12 pdc12 100
Bpdc13 pdcs13 0 V = v(down_code) > 13.5 ? {vdd} : 0
Rpdc13 pdcs13 pdc13 100
Bpdc14 pdcs14 0 V = v(down_code) > 14.5 ? {vdd} : 0
Rpdc14 pdcs14 pdc14 100
Bpdc15 pdcs15 0 V = v(down_code) > 15.5 ? {vdd} : 0
Rpdc15 pdcs15 pdc15 100
Bpdc16 pdcs16 0 V = v(down_code) > 16.5 ? {vdd} : 0
Rpdc16 pdcs16 pdc16 100
Bpdc17 pdcs17 0 V = v(down_code) > 17.5 ? {vdd} : 0
Rpdc17 pdcs17 pdc17 100
Bpdc18 pdcs18 0 V = v(down_code) > 18.5 ? {vdd} : 0
Rpdc18 pdcs18 pdc18 100
Bpdc19 pdcs19 0 V = v(down_code) > 19.5 ? {vdd} : 0
Rpdc19 pdcs19 pdc19 100
Bpdc20 pdcs20 0 V = v(down_code) > 20.5 ? {vdd} : 0
Rpdc20 pdcs20 pdc20 100
Bpdc21 pdcs21 0 V = v(down_code) > 21.5 ? {vdd} : 0
Rpdc21 pdcs21 pdc21 100
Bpdc22 pdcs22 0 V = v(down_code) > 22.5 ? {vdd} : 0
Rpdc22 pdcs22 pdc22 100
Bpdc23 pdcs23 0 V = v(down_code) > 23.5 ? {vdd} : 0
Rpdc23 pdcs23 pdc23 100
Bpdc24 pdcs24 0 V = v(down_code) > 24.5 ? {vdd} : 0
Rpdc24 pdcs24 pdc24 100
Bpdc25 pdcs25 0 V = v(down_code) > 25.5 ? {vdd} : 0
Rpdc25 pdcs25 pdc25 100
Bpdc26 pdcs26 0 V = v(down_code) > 26.5 ? {vdd} : 0
Rpdc26 pdcs26 pdc26 100
Bpdc27 pdcs27 0 V = v(down_code) > 27.5 ? {vdd} : 0
Rpdc27 pdcs27 pdc27 100
Bpdc28 pdcs28 0 V = v(down_code) > 28.5 ? {vdd} : 0
Rpdc28 pdcs28 pdc28 100
Bpdc29 pdcs29 0 V = v(down_code) > 29.5 ? {vdd} : 0
Rpdc29 pdcs29 pdc29 100
Bpdc30 pdcs30 0 V = v(down_code) > 30.5 ? {vdd} : 0
Rpdc30 pdcs30 pdc30 100
Bpdc31 pdcs31 0 V = v(down_code) > 31.5 ? {vdd} : 0
Rpdc31 pdcs31 pdc31 100
Bpdc32 pdcs32 0 V = v(down_code) > 32.5 ? {vdd} : 0
Rpdc32 pdcs32 pdc32 100
Bpdc33 pdcs33 0 V = v(down_code) > 33.5 ? {vdd} : 0
Rpdc33 pdcs33 pdc33 100
Bpdc34 pdcs34 0 V = v(down_code) > 34.5 ? {vdd} : 0
Rpdc34 pdcs34 pdc34 100
Bpdc35 pdcs35 0 V = v(down_code) > 35.5 ? {vdd} : 0
Rpdc35 pdcs35 pdc35 100
Bpdc36 pdcs36 0 V = v(down_code) > 36.5 ? {vdd} : 0
Rpdc36 pdcs36 pdc36 100
Bpdc37 pdcs37 0 V = v(down_code) > 37.5 ? {vdd} : 0
Rpdc37 pdcs37 pdc37 100
Bpdc38 pdcs38 0 V = v(down_code) > 38.5 ? {vdd} : 0
Rpdc38 pdcs38 pdc38 100
Bpdc39 pdcs39 0 V = v(down_code) > 39.5 ? {vdd} : 0
Rpdc39 pdcs39 pdc39 100
Bpdc40 pdcs40 0 V = v(down_code) > 40.5 ? {vdd} : 0
Rpdc40 pdcs40 pdc40 100
Bpdc41 pdcs41 0 V = v(down_code) > 41.5 ? {vdd} : 0
Rpdc41 pdcs41 pdc41 100
Bpdc42 pdcs42 0 V = v(down_code) > 42.5 ? {vdd} : 0
Rpdc42 pdcs42 pdc42 100
Bpdc43 pdcs43 0 V = v(down_code) > 43.5 ? {vdd} : 0
Rpdc43 pdcs43 pdc43 100
Bpdc44 pdcs44 0 V = v(down_code) > 44.5 ? {vdd} : 0
Rpdc44 pdcs44 pdc44 100
Bpdc45 pdcs45 0 V = v(down_code) > 45.5 ? {vdd} : 0
Rpdc45 pdcs45 pdc45 100
Bpdc46 pdcs46 0 V = v(down_code) > 46.5 ? {vdd} : 0
Rpdc46 pdcs46 pdc46 100
Bpdc47 pdcs47 0 V = v(down_code) > 47.5 ? {vdd} : 0
Rpdc47 pdcs47 pdc47 100

* Driver with its pull-up on and the pad held at VDDQ/2
* Hold the driver's pull-down enables on, apart from the replicas' code. With its data low and
* its enables off, each pull-down leg's stack node would float on leakage alone, and at pull-down
* code 0 the typical corner's last resolve transient stalled on them.
Vdrv_pdc drv_pdc 0 {vdd}
Vput0 put0 0 {vdd}
Vput1 put1 0 {vdd}
Vput2 put2 0 {vdd}
Vput3 put3 0 {vdd}
Vput4 put4 0 {vdd}
Vput5 put5 0 {vdd}
Vpdt0 pdt0 0 0
Vpdt1 pdt1 0 0
Vpdt2 pdt2 0 0
Vpdt3 pdt3 0 0
Vpdt4 pdt4 0 0
Vpdt5 pdt5 0 0
Vpad pad 0 {vddq/2}
Xdrv put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 puc0 puc1 puc2 puc3 puc4 puc5 puc6 puc7 puc8 puc9 puc10 puc11 puc12 puc13 puc14 puc15 puc16 puc17 puc18 puc19 puc20 puc21 puc22 puc23 puc24 puc25 puc26 puc27 puc28 puc29 puc30 puc31 puc32 puc33 puc34 puc35 puc36 puc37 puc38 puc39 puc40 puc41 puc42 puc43 puc44 puc45 puc46 puc47 drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc drv_pdc pad vddq_zq vdd_zq 0 heiss_drv

* ZQ pin with its bench resistor, and a forcing source that the control block connects
Rzq zq 0 50
Xzq_pad zq vddq_zq 0 heiss_pad
Vforce force 0 PWL(0 0 1 0)
Rforce force zq 1e12

* Select, swap and a 31.25 MHz clock, one compare every four word clocks
Vsel sels 0 PWL(0 0 1 0)
Rsel sels sel 100
Vswap swaps 0 PWL(0 0 1112n 0 1112.04n {vdd})
Rswap swaps swap 100
Vclk clks 0 PULSE(0 {vdd} 1.5980e-08 40p 40p 1.5960e-08 3.2000e-08)
Rclk clks clk 100
* wire estimate, 100 um to the logic
Ccmp cmp 0 10f

Xzq zq puc0 puc1 puc2 puc3 puc4 puc5 puc6 puc7 puc8 puc9 puc10 puc11 puc12 puc13 puc14 puc15 puc16 puc17 puc18 puc19 puc20 puc21 puc22 puc23 puc24 puc25 puc26 puc27 puc28 puc29 puc30 puc31 puc32 puc33 puc34 puc35 puc36 puc37 puc38 puc39 puc40 puc41 puc42 puc43 puc44 puc45 puc46 puc47 pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8 pdc9 pdc10 pdc11 pdc12 pdc13 pdc14 pdc15 pdc16 pdc17 pdc18 pdc19 pdc20 pdc21 pdc22 pdc23 pdc24 pdc25 pdc26 pdc27 pdc28 pdc29 pdc30 pdc31 pdc32 pdc33 pdc34 pdc35 pdc36 pdc37 pdc38 pdc39 pdc40 pdc41 pdc42 pdc43 pdc44 pdc45 pdc46 pdc47 sel swap clk cmp vddq_zq vdd_zq 0 heiss_zq

.control
set num_threads=1
option klu

* Divider
op
let half = v(vddq_zq) / 2
let divider_error = 100 * (v(xzq.half) - half) / half
echo "divider_error_pct = $&divider_error"
set half_value = "$&half"
let divider = v(xzq.half)
set divider_value = "$&divider"
let supply = v(vdd_zq)
set vdd_level = "$&supply"

* Pull-up codes with the pin forced to VDDQ/2 like the pad
alter rforce = 1m
alter @vforce[pwl] = [ 0 $half_value 1 $half_value ]
dc vup_code 0 48 1
let half = $half_value
let driver_amps = i(vpad)
* The bench resistor takes its share of the forced pin's current.
let replica_amps = v(zq) / 50 + i(vforce)

* Find the code nearest 50 ohm
let best = 1e9
let best_code = -1
let code = 0
while code < 49
  let error = abs(half / driver_amps[code] - 50)
  if error < best
    let best = error
    let best_code = code
  end
  let code = code + 1
end

* Compare the replica with the driver plus the half step
* The replica's half-step leg is half of trim leg 24, the step from code 24 to 25.
let step = (driver_amps[25] - driver_amps[24]) / 2
let expected = driver_amps[best_code] + step
let replica_error = 100 * (expected / replica_amps[best_code] - 1)
let half_step = (replica_amps[best_code] - driver_amps[best_code]) / (2 * step)
let driver_ohm = half / driver_amps[best_code]
echo "zq_pu_code = $&best_code"
echo "zq_pu_driver_ohm = $&driver_ohm"
echo "zq_replica_error_pct = $&replica_error"
echo "zq_half_step_ratio = $&half_step"

* Sampler trips on the forced pin, straight then swapped
* Ramp 6 mV either side over the 32 compares of each ramp, so each compare
* moves the pin by 0.375 mV. A trip beyond 6 mV fails its 5 mV row anyway.
let low = $half_value - 0.006
let high = $half_value + 0.006
alter @vforce[pwl] = [ 0 $&low 7.2000e-08 $&low 1.0960e-06 $&high 1.1120e-06 $&low 1.1600e-06 $&low 2.1840e-06 $&high ]
alter rforce = 1
* Hold both codes at the code nearest 50 ohm, so that the pin replica and the bench resistor carry about the same current.
alter vup_code dc = $&best_code
alter vdown_code dc = $&best_code
let before_straight = -1
let before_swapped = -1
let flip_straight = -1
let flip_swapped = -1
let trip_straight = -1
let trip_swapped = -1
tran 20p 2.2000e-06 0 2n
meas tran before_straight find v(cmp) at=7.2000e-08
meas tran before_swapped find v(cmp) at=1.1600e-06
meas tran flip_straight when v(cmp)=0.9 rise=1 td=7.2000e-08
meas tran flip_swapped when v(cmp)=0.9 fall=1 td=1.1600e-06
* Read the pin at the clock edge that made each decision.
let edge = 1.6000e-08 + floor((flip_straight - 1.6000e-08) / 3.2000e-08) * 3.2000e-08
meas tran trip_straight find v(zq) at=$&edge
let edge = 1.6000e-08 + floor((flip_swapped - 1.6000e-08) / 3.2000e-08) * 3.2000e-08
meas tran trip_swapped find v(zq) at=$&edge
* Take the trips against the divider's operating point, as the trim deck does, because the
* clocked divider still carries the last reset edge's kickback when it is read.
let offset_straight = 1000 * (trip_straight - $divider_value)
let offset_swapped = 1000 * (trip_swapped - $divider_value)
let offset_mean = (offset_straight + offset_swapped) / 2
* A ramp that starts on the wrong side or never flips reports 1000 mV.
if before_straight > 0.9 | flip_straight < 0 | trip_straight < 0
  let offset_straight = 1000
  let offset_mean = 1000
end
if before_swapped < 0.9 | flip_swapped < 0 | trip_swapped < 0
  let offset_swapped = 1000
  let offset_mean = 1000
end
echo "offset_straight_mv = $&offset_straight"
echo "offset_swapped_mv = $&offset_swapped"
echo "offset_mean_mv = $&offset_mean"

* Compares at each select, with the pin on its resistor
* Strongest pull-up over weakest pull-down puts both nodes above the divider, and the reverse below.
* Comparisons in a let line are written gt and lt, because ngspice reads < and > there as redirection.
alter rforce = 1e12
alter @vswap[pwl] = [ 0 0 1 0 ]
alter @vsel[pwl] = [ 0 0 6.4000e-08 0 6.4040e-08 $vdd_level ]
set resolve_sel0 = 1
set resolve_sel1 = 1
foreach level 0 1
  let pin_cmp = -1
  let node_cmp = -1
  let up = $level * 48
  let down = 48 - up
  alter vup_code dc = $&up
  alter vdown_code dc = $&down
  tran 20p 1.4400e-07 0 2n
  meas tran pin_cmp find v(cmp) at=5.6000e-08
  meas tran node_cmp find v(cmp) at=1.2000e-07
  * A low cmp can settle a few microvolts below ground, so only the -1 of a missed measure counts.
  let wrong = abs((pin_cmp gt 0.9) - $level) + (pin_cmp lt -0.5)
  if wrong > 0
    set resolve_sel0 = 0
  end
  let wrong = abs((node_cmp gt 0.9) - $level) + (node_cmp lt -0.5)
  if wrong > 0
    set resolve_sel1 = 0
  end
end
echo "resolve_sel0 = $resolve_sel0"
echo "resolve_sel1 = $resolve_sel1"
.endc

.end
