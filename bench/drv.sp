* heiss_drv impedance, pad capacitance and gate edges

* Supplies
* The supply nets carry other names than vdd and vddq, because ngspice replaces a node past the 99th of an instance line by the parameter of the same name.
Vvddq vddq_drv 0 {vddq}
Vvdd vdd_drv 0 {vdd}
Vbench vbench 0 {vdd}

* Tap drivers
* Kit inverters stand in for the predriver's last stage and give the taps real edges.
Vpuin puin 0 dc {vdd} pulse({vdd} 0 0.3n 40p 40p 1n 2n)
Vpdin pdin 0 dc {vdd} pulse(0 {vdd} 0.3n 40p 40p 1n 2n)
Rpuin puin puinr 200
Rpdin pdin pdinr 200
XPput0 put0 puinr vbench vbench sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XNput0 put0 puinr 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XPput1 put1 puinr vbench vbench sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XNput1 put1 puinr 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XPput2 put2 puinr vbench vbench sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XNput2 put2 puinr 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XPput3 put3 puinr vbench vbench sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XNput3 put3 puinr 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XPput4 put4 puinr vbench vbench sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XNput4 put4 puinr 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XPput5 put5 puinr vbench vbench sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XNput5 put5 puinr 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XPpdt0 pdt0 pdinr vbench vbench sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XNpdt0 pdt0 pdinr 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XPpdt1 pdt1 pdinr vbench vbench sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XNpdt1 pdt1 pdinr 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XPpdt2 pdt2 pdinr vbench vbench sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XNpdt2 pdt2 pdinr 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XPpdt3 pdt3 pdinr vbench vbench sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XNpdt3 pdt3 pdinr 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XPpdt4 pdt4 pdinr vbench vbench sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XNpdt4 pdt4 pdinr 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XPpdt5 pdt5 pdinr vbench vbench sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XNpdt5 pdt5 pdinr 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16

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
* The pad is held at VDDQ/2 through 1 mohm for the DC and AC runs, and the transient alters it to 50 ohm to ground.
Vhold hold 0 dc {vddq/2} ac 1
Rterm hold pad 1m
Vsense pad padd 0
Xpad pad vddq_drv 0 heiss_pad

* Driver
Xdrv put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 puc0 puc1 puc2
+ puc3 puc4 puc5 puc6 puc7 puc8 puc9 puc10 puc11 puc12 puc13 puc14 puc15 puc16
+ puc17 puc18 puc19 puc20 puc21 puc22 puc23 puc24 puc25 puc26 puc27 puc28 puc29
+ puc30 puc31 puc32 puc33 puc34 puc35 puc36 puc37 puc38 puc39 puc40 puc41 puc42
+ puc43 puc44 puc45 puc46 puc47 pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8
+ pdc9 pdc10 pdc11 pdc12 pdc13 pdc14 pdc15 pdc16 pdc17 pdc18 pdc19 pdc20 pdc21
+ pdc22 pdc23 pdc24 pdc25 pdc26 pdc27 pdc28 pdc29 pdc30 pdc31 pdc32 pdc33 pdc34
+ pdc35 pdc36 pdc37 pdc38 pdc39 pdc40 pdc41 pdc42 pdc43 pdc44 pdc45 pdc46 pdc47
+ padd vddq_drv vdd_drv 0 heiss_drv

.control
set num_threads=1
setplot const
let purohm = vector(49)
let pdrohm = vector(49)

* Read the rails
op
let vhi = v(vdd_drv)
set vhigh = $&vhi
let const.vhi = vhi

* Sweep the pull-up code
alter vpuin dc = 0
op
let const.purohm[0] = (v(vddq_drv) - v(pad)) / (-i(vsense))
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47
  alter vpuc$bit dc = $vhigh
  op
  let code = $bit + 1
  let const.purohm[code] = (v(vddq_drv) - v(pad)) / (-i(vsense))
end

* Sweep the pull-down code
alter vpuin dc = $vhigh
alter vpdin dc = 0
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
let pu_ohm_code0 = purohm[0]
let pu_ohm_full = purohm[48]
let pd_ohm_code0 = pdrohm[0]
let pd_ohm_full = pdrohm[48]
let pu_dist = abs(purohm - 50)
let pd_dist = abs(pdrohm - 50)
let pu_code_50 = 0
let pd_code_50 = 0
let pu_step_max_pct = 0
let pd_step_max_pct = 0
let k = 1
while k < 49
  if pu_dist[k] < pu_dist[pu_code_50]
    let pu_code_50 = k
  end
  if pd_dist[k] < pd_dist[pd_code_50]
    let pd_code_50 = k
  end
  let step = 100 * (purohm[k-1] / purohm[k] - 1)
  if step > pu_step_max_pct
    let pu_step_max_pct = step
  end
  let step = 100 * (pdrohm[k-1] / pdrohm[k] - 1)
  if step > pd_step_max_pct
    let pd_step_max_pct = step
  end
  let k = k + 1
end
set pu_ohm_code0 = $&pu_ohm_code0
set pu_ohm_full = $&pu_ohm_full
set pd_ohm_code0 = $&pd_ohm_code0
set pd_ohm_full = $&pd_ohm_full
set pu_code_50 = $&pu_code_50
set pd_code_50 = $&pd_code_50
set pu_step_max_pct = $&pu_step_max_pct
set pd_step_max_pct = $&pd_step_max_pct

* Measure pad capacitance with every leg off
alter vpdin dc = $vhigh
ac lin 1 100meg 100meg
let cpad = abs(imag(i(vsense))) / (2 * pi * 100e6 * abs(v(pad))) * 1e15
set pad_cap_ff = $&cpad

* Switch the taps with the full code on
alter vhold dc = 0
alter rterm 50
tran 5p 2.4n
let lo = 0.2 * $vhigh
let hi = 0.8 * $vhigh
let edge = 0
let misses = 0
let rise_pufg0 = -1
meas tran rise_pufg0 trig v(xdrv.pufg0) val=$&lo rise=1 targ v(xdrv.pufg0) val=$&hi rise=1 > /dev/null
if rise_pufg0 > 0
  let edge = max(edge, rise_pufg0)
else
  let misses = misses + 1
end
let fall_pufg0 = -1
meas tran fall_pufg0 trig v(xdrv.pufg0) val=$&hi fall=1 targ v(xdrv.pufg0) val=$&lo fall=1 > /dev/null
if fall_pufg0 > 0
  let edge = max(edge, fall_pufg0)
else
  let misses = misses + 1
end
let rise_pug0 = -1
meas tran rise_pug0 trig v(xdrv.pug0) val=$&lo rise=1 targ v(xdrv.pug0) val=$&hi rise=1 > /dev/null
if rise_pug0 > 0
  let edge = max(edge, rise_pug0)
else
  let misses = misses + 1
end
let fall_pug0 = -1
meas tran fall_pug0 trig v(xdrv.pug0) val=$&hi fall=1 targ v(xdrv.pug0) val=$&lo fall=1 > /dev/null
if fall_pug0 > 0
  let edge = max(edge, fall_pug0)
else
  let misses = misses + 1
end
let rise_pug23 = -1
meas tran rise_pug23 trig v(xdrv.pug23) val=$&lo rise=1 targ v(xdrv.pug23) val=$&hi rise=1 > /dev/null
if rise_pug23 > 0
  let edge = max(edge, rise_pug23)
else
  let misses = misses + 1
end
let fall_pug23 = -1
meas tran fall_pug23 trig v(xdrv.pug23) val=$&hi fall=1 targ v(xdrv.pug23) val=$&lo fall=1 > /dev/null
if fall_pug23 > 0
  let edge = max(edge, fall_pug23)
else
  let misses = misses + 1
end
let rise_pug47 = -1
meas tran rise_pug47 trig v(xdrv.pug47) val=$&lo rise=1 targ v(xdrv.pug47) val=$&hi rise=1 > /dev/null
if rise_pug47 > 0
  let edge = max(edge, rise_pug47)
else
  let misses = misses + 1
end
let fall_pug47 = -1
meas tran fall_pug47 trig v(xdrv.pug47) val=$&hi fall=1 targ v(xdrv.pug47) val=$&lo fall=1 > /dev/null
if fall_pug47 > 0
  let edge = max(edge, fall_pug47)
else
  let misses = misses + 1
end
let rise_pdfg0 = -1
meas tran rise_pdfg0 trig v(xdrv.pdfg0) val=$&lo rise=1 targ v(xdrv.pdfg0) val=$&hi rise=1 > /dev/null
if rise_pdfg0 > 0
  let edge = max(edge, rise_pdfg0)
else
  let misses = misses + 1
end
let fall_pdfg0 = -1
meas tran fall_pdfg0 trig v(xdrv.pdfg0) val=$&hi fall=1 targ v(xdrv.pdfg0) val=$&lo fall=1 > /dev/null
if fall_pdfg0 > 0
  let edge = max(edge, fall_pdfg0)
else
  let misses = misses + 1
end
let rise_pdg0 = -1
meas tran rise_pdg0 trig v(xdrv.pdg0) val=$&lo rise=1 targ v(xdrv.pdg0) val=$&hi rise=1 > /dev/null
if rise_pdg0 > 0
  let edge = max(edge, rise_pdg0)
else
  let misses = misses + 1
end
let fall_pdg0 = -1
meas tran fall_pdg0 trig v(xdrv.pdg0) val=$&hi fall=1 targ v(xdrv.pdg0) val=$&lo fall=1 > /dev/null
if fall_pdg0 > 0
  let edge = max(edge, fall_pdg0)
else
  let misses = misses + 1
end
let rise_pdg23 = -1
meas tran rise_pdg23 trig v(xdrv.pdg23) val=$&lo rise=1 targ v(xdrv.pdg23) val=$&hi rise=1 > /dev/null
if rise_pdg23 > 0
  let edge = max(edge, rise_pdg23)
else
  let misses = misses + 1
end
let fall_pdg23 = -1
meas tran fall_pdg23 trig v(xdrv.pdg23) val=$&hi fall=1 targ v(xdrv.pdg23) val=$&lo fall=1 > /dev/null
if fall_pdg23 > 0
  let edge = max(edge, fall_pdg23)
else
  let misses = misses + 1
end
let rise_pdg47 = -1
meas tran rise_pdg47 trig v(xdrv.pdg47) val=$&lo rise=1 targ v(xdrv.pdg47) val=$&hi rise=1 > /dev/null
if rise_pdg47 > 0
  let edge = max(edge, rise_pdg47)
else
  let misses = misses + 1
end
let fall_pdg47 = -1
meas tran fall_pdg47 trig v(xdrv.pdg47) val=$&hi fall=1 targ v(xdrv.pdg47) val=$&lo fall=1 > /dev/null
if fall_pdg47 > 0
  let edge = max(edge, fall_pdg47)
else
  let misses = misses + 1
end
if misses > 0
  echo "error: $&misses gate edge measurements failed"
end
let edge = edge * 1e12
set gate_edge_ps = $&edge

* Integrate the final gates' charge over one rise and one fall
let qvdd = 0
meas tran qvdd integ i(vvdd) from=0.2n to=2.2n > /dev/null
if qvdd = 0
  echo "error: supply charge measurement failed"
end
let energy = abs(qvdd) * $vhigh / 2 * 1e15
set gate_energy_fj = $&energy

* Print figures
echo "code range and steps at VDDQ/2, pad capacitance with every leg off, gate edges 20-80% and energy per data transition"
echo "pu_ohm_code0 = $pu_ohm_code0"
echo "pu_ohm_full = $pu_ohm_full"
echo "pd_ohm_code0 = $pd_ohm_code0"
echo "pd_ohm_full = $pd_ohm_full"
echo "pu_code_50 = $pu_code_50"
echo "pd_code_50 = $pd_code_50"
echo "pu_step_max_pct = $pu_step_max_pct"
echo "pd_step_max_pct = $pd_step_max_pct"
echo "pad_cap_ff = $pad_cap_ff"
echo "gate_edge_ps = $gate_edge_ps"
echo "gate_energy_fj = $gate_energy_fj"
.endc

.end
