* heiss_drv impedance, trim steps, tap 5 share, gate edges and pin current slope

* Supplies
* The supply nets carry other names than vdd and vddq, because ngspice replaces a node past the 99th of an instance line by the parameter of the same name.
Vvddq vddq_drv 0 {vddq}
Vvdd vdd_drv 0 {vdd}
Vbench vbench 0 {vdd}

* Tap sources
* Each tap steps 45 ps after the one before with a 45 ps edge, pull-up taps rising while pull-down taps fall, through 200 ohm.
Vput0 puts0 0 dc 0 pulse(0 {vdd} 300p 45p 45p 955p 2n)
Rput0 puts0 put0 200
Vput1 puts1 0 dc 0 pulse(0 {vdd} 345p 45p 45p 955p 2n)
Rput1 puts1 put1 200
Vput2 puts2 0 dc 0 pulse(0 {vdd} 390p 45p 45p 955p 2n)
Rput2 puts2 put2 200
Vput3 puts3 0 dc 0 pulse(0 {vdd} 435p 45p 45p 955p 2n)
Rput3 puts3 put3 200
Vput4 puts4 0 dc 0 pulse(0 {vdd} 480p 45p 45p 955p 2n)
Rput4 puts4 put4 200
Vput5 puts5 0 dc 0 pulse(0 {vdd} 525p 45p 45p 955p 2n)
Rput5 puts5 put5 200
Vpdt0 pdts0 0 dc 0 pulse({vdd} 0 300p 45p 45p 955p 2n)
Rpdt0 pdts0 pdt0 200
Vpdt1 pdts1 0 dc 0 pulse({vdd} 0 345p 45p 45p 955p 2n)
Rpdt1 pdts1 pdt1 200
Vpdt2 pdts2 0 dc 0 pulse({vdd} 0 390p 45p 45p 955p 2n)
Rpdt2 pdts2 pdt2 200
Vpdt3 pdts3 0 dc 0 pulse({vdd} 0 435p 45p 45p 955p 2n)
Rpdt3 pdts3 pdt3 200
Vpdt4 pdts4 0 dc 0 pulse({vdd} 0 480p 45p 45p 955p 2n)
Rpdt4 pdts4 pdt4 200
Vpdt5 pdts5 0 dc 0 pulse({vdd} 0 525p 45p 45p 955p 2n)
Rpdt5 pdts5 pdt5 200

* Code bits
Vpuc0 pucs0 0 dc 0
Rpuc0 pucs0 puc0 1k
Vpuc1 pucs1 0 dc 0
Rpuc1 pucs1 puc1 1k
Vpuc2 pucs2 0 dc 0
Rpuc2 pucs2 puc2 1k
Vpuc3 pucs3 0 dc 0
Rpuc3 pucs3 puc3 1k
Vpuc4 pucs4 0 dc 0
Rpuc4 pucs4 puc4 1k
Vpuc5 pucs5 0 dc 0
Rpuc5 pucs5 puc5 1k
Vpuc6 pucs6 0 dc 0
Rpuc6 pucs6 puc6 1k
Vpuc7 pucs7 0 dc 0
Rpuc7 pucs7 puc7 1k
Vpuc8 pucs8 0 dc 0
Rpuc8 pucs8 puc8 1k
Vpuc9 pucs9 0 dc 0
Rpuc9 pucs9 puc9 1k
Vpuc10 pucs10 0 dc 0
Rpuc10 pucs10 puc10 1k
Vpuc11 pucs11 0 dc 0
Rpuc11 pucs11 puc11 1k
Vpuc12 pucs12 0 dc 0
Rpuc12 pucs12 puc12 1k
Vpuc13 pucs13 0 dc 0
Rpuc13 pucs13 puc13 1k
Vpuc14 pucs14 0 dc 0
Rpuc14 pucs14 puc14 1k
Vpuc15 pucs15 0 dc 0
Rpuc15 pucs15 puc15 1k
Vpuc16 pucs16 0 dc 0
Rpuc16 pucs16 puc16 1k
Vpuc17 pucs17 0 dc 0
Rpuc17 pucs17 puc17 1k
Vpuc18 pucs18 0 dc 0
Rpuc18 pucs18 puc18 1k
Vpuc19 pucs19 0 dc 0
Rpuc19 pucs19 puc19 1k
Vpuc20 pucs20 0 dc 0
Rpuc20 pucs20 puc20 1k
Vpuc21 pucs21 0 dc 0
Rpuc21 pucs21 puc21 1k
Vpuc22 pucs22 0 dc 0
Rpuc22 pucs22 puc22 1k
Vpuc23 pucs23 0 dc 0
Rpuc23 pucs23 puc23 1k
Vpuc24 pucs24 0 dc 0
Rpuc24 pucs24 puc24 1k
Vpuc25 pucs25 0 dc 0
Rpuc25 pucs25 puc25 1k
Vpuc26 pucs26 0 dc 0
Rpuc26 pucs26 puc26 1k
Vpuc27 pucs27 0 dc 0
Rpuc27 pucs27 puc27 1k
Vpuc28 pucs28 0 dc 0
Rpuc28 pucs28 puc28 1k
Vpuc29 pucs29 0 dc 0
Rpuc29 pucs29 puc29 1k
Vpuc30 pucs30 0 dc 0
Rpuc30 pucs30 puc30 1k
Vpuc31 pucs31 0 dc 0
Rpuc31 pucs31 puc31 1k
Vpuc32 pucs32 0 dc 0
Rpuc32 pucs32 puc32 1k
Vpuc33 pucs33 0 dc 0
Rpuc33 pucs33 puc33 1k
Vpuc34 pucs34 0 dc 0
Rpuc34 pucs34 puc34 1k
Vpuc35 pucs35 0 dc 0
Rpuc35 pucs35 puc35 1k
Vpuc36 pucs36 0 dc 0
Rpuc36 pucs36 puc36 1k
Vpuc37 pucs37 0 dc 0
Rpuc37 pucs37 puc37 1k
Vpuc38 pucs38 0 dc 0
Rpuc38 pucs38 puc38 1k
Vpuc39 pucs39 0 dc 0
Rpuc39 pucs39 puc39 1k
Vpuc40 pucs40 0 dc 0
Rpuc40 pucs40 puc40 1k
Vpuc41 pucs41 0 dc 0
Rpuc41 pucs41 puc41 1k
Vpuc42 pucs42 0 dc 0
Rpuc42 pucs42 puc42 1k
Vpuc43 pucs43 0 dc 0
Rpuc43 pucs43 puc43 1k
Vpuc44 pucs44 0 dc 0
Rpuc44 pucs44 puc44 1k
Vpuc45 pucs45 0 dc 0
Rpuc45 pucs45 puc45 1k
Vpuc46 pucs46 0 dc 0
Rpuc46 pucs46 puc46 1k
Vpuc47 pucs47 0 dc 0
Rpuc47 pucs47 puc47 1k
Vpdc0 pdcs0 0 dc 0
Rpdc0 pdcs0 pdc0 1k
Vpdc1 pdcs1 0 dc 0
Rpdc1 pdcs1 pdc1 1k
Vpdc2 pdcs2 0 dc 0
Rpdc2 pdcs2 pdc2 1k
Vpdc3 pdcs3 0 dc 0
Rpdc3 pdcs3 pdc3 1k
Vpdc4 pdcs4 0 dc 0
Rpdc4 pdcs4 pdc4 1k
Vpdc5 pdcs5 0 dc 0
Rpdc5 pdcs5 pdc5 1k
Vpdc6 pdcs6 0 dc 0
Rpdc6 pdcs6 pdc6 1k
Vpdc7 pdcs7 0 dc 0
Rpdc7 pdcs7 pdc7 1k
Vpdc8 pdcs8 0 dc 0
Rpdc8 pdcs8 pdc8 1k
Vpdc9 pdcs9 0 dc 0
Rpdc9 pdcs9 pdc9 1k
Vpdc10 pdcs10 0 dc 0
Rpdc10 pdcs10 pdc10 1k
Vpdc11 pdcs11 0 dc 0
Rpdc11 pdcs11 pdc11 1k
Vpdc12 pdcs12 0 dc 0
Rpdc12 pdcs12 pdc12 1k
Vpdc13 pdcs13 0 dc 0
Rpdc13 pdcs13 pdc13 1k
Vpdc14 pdcs14 0 dc 0
Rpdc14 pdcs14 pdc14 1k
Vpdc15 pdcs15 0 dc 0
Rpdc15 pdcs15 pdc15 1k
Vpdc16 pdcs16 0 dc 0
Rpdc16 pdcs16 pdc16 1k
Vpdc17 pdcs17 0 dc 0
Rpdc17 pdcs17 pdc17 1k
Vpdc18 pdcs18 0 dc 0
Rpdc18 pdcs18 pdc18 1k
Vpdc19 pdcs19 0 dc 0
Rpdc19 pdcs19 pdc19 1k
Vpdc20 pdcs20 0 dc 0
Rpdc20 pdcs20 pdc20 1k
Vpdc21 pdcs21 0 dc 0
Rpdc21 pdcs21 pdc21 1k
Vpdc22 pdcs22 0 dc 0
Rpdc22 pdcs22 pdc22 1k
Vpdc23 pdcs23 0 dc 0
Rpdc23 pdcs23 pdc23 1k
Vpdc24 pdcs24 0 dc 0
Rpdc24 pdcs24 pdc24 1k
Vpdc25 pdcs25 0 dc 0
Rpdc25 pdcs25 pdc25 1k
Vpdc26 pdcs26 0 dc 0
Rpdc26 pdcs26 pdc26 1k
Vpdc27 pdcs27 0 dc 0
Rpdc27 pdcs27 pdc27 1k
Vpdc28 pdcs28 0 dc 0
Rpdc28 pdcs28 pdc28 1k
Vpdc29 pdcs29 0 dc 0
Rpdc29 pdcs29 pdc29 1k
Vpdc30 pdcs30 0 dc 0
Rpdc30 pdcs30 pdc30 1k
Vpdc31 pdcs31 0 dc 0
Rpdc31 pdcs31 pdc31 1k
Vpdc32 pdcs32 0 dc 0
Rpdc32 pdcs32 pdc32 1k
Vpdc33 pdcs33 0 dc 0
Rpdc33 pdcs33 pdc33 1k
Vpdc34 pdcs34 0 dc 0
Rpdc34 pdcs34 pdc34 1k
Vpdc35 pdcs35 0 dc 0
Rpdc35 pdcs35 pdc35 1k
Vpdc36 pdcs36 0 dc 0
Rpdc36 pdcs36 pdc36 1k
Vpdc37 pdcs37 0 dc 0
Rpdc37 pdcs37 pdc37 1k
Vpdc38 pdcs38 0 dc 0
Rpdc38 pdcs38 pdc38 1k
Vpdc39 pdcs39 0 dc 0
Rpdc39 pdcs39 pdc39 1k
Vpdc40 pdcs40 0 dc 0
Rpdc40 pdcs40 pdc40 1k
Vpdc41 pdcs41 0 dc 0
Rpdc41 pdcs41 pdc41 1k
Vpdc42 pdcs42 0 dc 0
Rpdc42 pdcs42 pdc42 1k
Vpdc43 pdcs43 0 dc 0
Rpdc43 pdcs43 pdc43 1k
Vpdc44 pdcs44 0 dc 0
Rpdc44 pdcs44 pdc44 1k
Vpdc45 pdcs45 0 dc 0
Rpdc45 pdcs45 pdc45 1k
Vpdc46 pdcs46 0 dc 0
Rpdc46 pdcs46 pdc46 1k
Vpdc47 pdcs47 0 dc 0
Rpdc47 pdcs47 pdc47 1k

* Pad hold and termination
* The pad is held at VDDQ/2 through 1 mohm for the operating points and the AC run, and the transient alters the hold to 0 V behind 50 ohm.
Vhold hold 0 dc {vddq/2} ac 1
Rterm hold load 1m
Vload load pad 0
Vsense pad padd 0
Xpad pad vddq_drv 0 heiss_pad

* Driver
Xdrv put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 puc0 puc1 puc2 puc3
+ puc4 puc5 puc6 puc7 puc8 puc9 puc10 puc11 puc12 puc13 puc14 puc15 puc16 puc17 puc18
+ puc19 puc20 puc21 puc22 puc23 puc24 puc25 puc26 puc27 puc28 puc29 puc30 puc31 puc32
+ puc33 puc34 puc35 puc36 puc37 puc38 puc39 puc40 puc41 puc42 puc43 puc44 puc45 puc46
+ puc47 pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8 pdc9 pdc10 pdc11 pdc12 pdc13
+ pdc14 pdc15 pdc16 pdc17 pdc18 pdc19 pdc20 pdc21 pdc22 pdc23 pdc24 pdc25 pdc26 pdc27
+ pdc28 pdc29 pdc30 pdc31 pdc32 pdc33 pdc34 pdc35 pdc36 pdc37 pdc38 pdc39 pdc40 pdc41
+ pdc42 pdc43 pdc44 pdc45 pdc46 pdc47 padd vddq_drv vdd_drv 0 heiss_drv

.control
set num_threads=1
setplot const
let purohm = vector(49)
let pdrohm = vector(49)
let share = vector(4)
let capac = vector(2)
let vhi = 0
let vq = 0

* Read the rails
op
let const.vhi = v(vdd_drv)
let const.vq = v(vddq_drv)
set vhigh = $&vhi

* Sweep the pull-up code with the pull-up taps high
foreach tap 0 1 2 3 4 5
  alter vput$tap dc = $vhigh
end
op
let const.purohm[0] = (v(vddq_drv) - v(pad)) / (0 - i(vsense))
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47
  alter vpuc$bit dc = $vhigh
  op
  let code = $bit + 1
  let const.purohm[code] = (v(vddq_drv) - v(pad)) / (0 - i(vsense))
end

* Sweep the pull-down code with the pull-down taps high
foreach tap 0 1 2 3 4 5
  alter vput$tap dc = 0
  alter vpdt$tap dc = $vhigh
end
op
let const.pdrohm[0] = v(pad) / i(vsense)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47
  alter vpdc$bit dc = $vhigh
  op
  let code = $bit + 1
  let const.pdrohm[code] = v(pad) / i(vsense)
end

* List ohms per code
setplot const
let k = 0
while k < 49
  let ru = purohm[k]
  let rd = pdrohm[k]
  echo "code $&k pull-up $&ru pull-down $&rd ohm"
  let k = k + 1
end

* Reduce to figures
let pu_dist = abs(purohm - 50)
let pd_dist = abs(pdrohm - 50)
let pu_code_50 = 0
let pd_code_50 = 0
let pu_step_max = 0
let pd_step_max = 0
let pu_step_min = 100
let pd_step_min = 100
let k = 1
while k < 49
  if pu_dist[k] < pu_dist[pu_code_50]
    let pu_code_50 = k
  end
  if pd_dist[k] < pd_dist[pd_code_50]
    let pd_code_50 = k
  end
  let step = 100 * (purohm[k-1] / purohm[k] - 1)
  if step > pu_step_max
    let pu_step_max = step
  end
  if step < pu_step_min
    let pu_step_min = step
  end
  let step = 100 * (pdrohm[k-1] / pdrohm[k] - 1)
  if step > pd_step_max
    let pd_step_max = step
  end
  if step < pd_step_min
    let pd_step_min = step
  end
  let k = k + 1
end
let pu_ohm_code0 = purohm[0]
let pu_ohm_full = purohm[48]
let pu_ohm_50 = purohm[pu_code_50]
let pd_ohm_code0 = pdrohm[0]
let pd_ohm_full = pdrohm[48]
let pd_ohm_50 = pdrohm[pd_code_50]

* Set both codes to the code nearest 50 ohm
let k = 0
while k < 48
  set bit = $&k
  if k < pd_code_50
    alter vpdc$bit dc = $vhigh
  else
    alter vpdc$bit dc = 0
  end
  if k < pu_code_50
    alter vpuc$bit dc = $vhigh
  else
    alter vpuc$bit dc = 0
  end
  let k = k + 1
end

* Measure tap 5's share of the pull-down drive at that code
op
let const.share[0] = i(vsense)
foreach tap 0 1 2 3 4
  alter vpdt$tap dc = 0
end
op
let const.share[1] = i(vsense)
setplot const

* Measure tap 5's share of the pull-up drive at that code
alter vpdt5 dc = 0
alter vput5 dc = $vhigh
op
let const.share[2] = 0 - i(vsense)
foreach tap 0 1 2 3 4
  alter vput$tap dc = $vhigh
end
op
let const.share[3] = 0 - i(vsense)
setplot const

* Write the share currents for bench/drv_post.py, with 12 digits
set numdgt=12
let pd_whole_current = share[0]
let pd_tap5_current = share[1]
let pu_tap5_current = share[2]
let pu_whole_current = share[3]
print pd_whole_current pd_tap5_current pu_tap5_current pu_whole_current > drv_shares.txt

* Measure pad capacitance with every leg off
foreach tap 0 1 2 3 4 5
  alter vput$tap dc = 0
end
ac lin 1 100meg 100meg
let cpad = abs(imag(i(vsense))) / (2 * pi * 100e6 * abs(v(pad))) * 1e15
let const.capac[0] = cpad
setplot const

* Drive the tap sequence into 50 ohm
foreach tap 0 1 2 3 4 5
  alter vpdt$tap dc = $vhigh
end
alter vhold dc = 0
alter rterm 50
tran 2p 2.6n
let ipin = i(vload)
let qvdd = 0
meas tran qvdd integ i(vvdd) from=0.25n to=2.25n > /dev/null
let gate_energy_fj = -1
if qvdd ne 0
  let gate_energy_fj = abs(qvdd) * const.vhi / 2 * 1e15
end
let misses = 0

* Integrate each tap's input charge over its rising edge
let putcap = vector(6)
let pdtcap = vector(6)
foreach tap 0 1 2 3 4 5
  let qtap = 0
  meas tran qtap integ i(vput$tap) from=0.25n to=0.9n > /dev/null
  if qtap = 0
    let misses = misses + 1
  end
  let putcap[$tap] = abs(qtap) / const.vhi * 1e15
  let qtap = 0
  meas tran qtap integ i(vpdt$tap) from=1.25n to=1.9n > /dev/null
  if qtap = 0
    let misses = misses + 1
  end
  let pdtcap[$tap] = abs(qtap) / const.vhi * 1e15
end
let tap_cap_max_ff = vecmax(putcap)
let tap_cap_min_ff = vecmin(putcap)
if vecmax(pdtcap) > tap_cap_max_ff
  let tap_cap_max_ff = vecmax(pdtcap)
end
if vecmin(pdtcap) < tap_cap_min_ff
  let tap_cap_min_ff = vecmin(pdtcap)
end

* Measure the leg gate edges, 20-80%
let lo = 0.2 * const.vhi
let hi = 0.8 * const.vhi
let edge_max = 0
let edge_min = 1
set gates = ( xdrv.pug0 xdrv.pug1 xdrv.pug2 xdrv.pug3 xdrv.pug4 xdrv.pug5 )
set gates = ( $gates xdrv.pdg0 xdrv.pdg1 xdrv.pdg2 xdrv.pdg3 xdrv.pdg4 xdrv.pdg5 )
foreach node $gates
  let edge = -1
  meas tran edge trig v($node) val=$&lo rise=1 targ v($node) val=$&hi rise=1 > /dev/null
  if edge > 0
    let ps = edge * 1e12
    echo "$node edge $&ps ps"
    if edge > edge_max
      let edge_max = edge
    end
    if edge < edge_min
      let edge_min = edge
    end
  else
    let misses = misses + 1
  end
  let edge = -1
  meas tran edge trig v($node) val=$&hi fall=1 targ v($node) val=$&lo fall=1 > /dev/null
  if edge > 0
    let ps = edge * 1e12
    echo "$node edge $&ps ps"
    if edge > edge_max
      let edge_max = edge
    end
    if edge < edge_min
      let edge_min = edge
    end
  else
    let misses = misses + 1
  end
end
let gate_edge_ps = edge_max * 1e12
let gate_edge_min_ps = edge_min * 1e12

* Write the pin current for the slope figures of bench/drv_post.py
set wr_singlescale
set wr_vecnames
wrdata drv_pin_current.txt ipin

* Print figures
if misses > 0
  echo "error: $&misses transient measurements failed"
end
echo "impedance at VDDQ/2, trim steps, tap 5 share at the code nearest 50 ohm, pad capacitance with every leg off, tap sequence into 50 ohm"
echo "pu_ohm_code0 = $&const.pu_ohm_code0"
echo "pu_ohm_full = $&const.pu_ohm_full"
echo "pu_code_50 = $&const.pu_code_50"
echo "pu_ohm_50 = $&const.pu_ohm_50"
echo "pd_ohm_code0 = $&const.pd_ohm_code0"
echo "pd_ohm_full = $&const.pd_ohm_full"
echo "pd_code_50 = $&const.pd_code_50"
echo "pd_ohm_50 = $&const.pd_ohm_50"
echo "pu_step_max_pct = $&const.pu_step_max"
echo "pu_step_min_pct = $&const.pu_step_min"
echo "pd_step_max_pct = $&const.pd_step_max"
echo "pd_step_min_pct = $&const.pd_step_min"
let pad_cap_ff = const.capac[0]
echo "pad_cap_ff = $&pad_cap_ff"
echo "tap_cap_max_ff = $&tap_cap_max_ff"
echo "tap_cap_min_ff = $&tap_cap_min_ff"
echo "gate_edge_ps = $&gate_edge_ps"
echo "gate_edge_min_ps = $&gate_edge_min_ps"
echo "gate_energy_fj = $&gate_energy_fj"
let k = 0
while k < 6
  let cu = putcap[k]
  let cd = pdtcap[k]
  echo "tap $&k input pull-up $&cu fF pull-down $&cd fF"
  let k = k + 1
end
.endc

.end
