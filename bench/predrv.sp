* Predriver tap sequence, edges and supply current

.csparam vddv = {vdd}

* supplies, the loads on their own rail
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* data, PRBS7 from all ones behind three zeros, dind one UI later
Vdin dins 0 PWL(
+ 0p 0 2500p 0 2550p {vdd} 6000p {vdd} 6050p 0 9000p 0
+ 9050p {vdd} 9500p {vdd} 9550p 0 12000p 0 12050p {vdd} 13000p {vdd}
+ 13050p 0 15000p 0 15050p {vdd} 15500p {vdd} 15550p 0 16000p 0
+ 16050p {vdd} 16500p {vdd} 16550p 0 18000p 0 18050p {vdd} 20000p {vdd}
+ 20050p 0)
Rdin dins din 200
Vdind dinds 0 PWL(
+ 0p 0 3000p 0 3050p {vdd} 6500p {vdd} 6550p 0 9500p 0
+ 9550p {vdd} 10000p {vdd} 10050p 0 12500p 0 12550p {vdd} 13500p {vdd}
+ 13550p 0 15500p 0 15550p {vdd} 16000p {vdd} 16050p 0 16500p 0
+ 16550p {vdd} 17000p {vdd} 17050p 0 18500p 0 18550p {vdd} 20500p {vdd}
+ 20550p 0)
Rdind dinds dind 200

* static controls, changed by the control block between runs
Vwr wrs 0 {vdd}
Rwr wrs wr_en 1k
Vodt odts 0 0
Rodt odts odt_en 1k
Vemph emphs 0 0
Remph emphs emph 1k
Vstg0 stg0s 0 0
Rstg0 stg0s stg0 1k
Vstg1 stg1s 0 0
Rstg1 stg1s stg1 1k

Xdut din dind wr_en odt_en emph stg0 stg1
+ put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 vdd 0 heiss_predrv

* nine final-gate inputs and their wire on every tap
.subckt predrv_gate_load in vload vss
* nine inverter inputs as one device pair of mult 9
Xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 mult=9 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xp out in vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate to the driver legs
Cwire in vss 10f
.ends

XLU0 put0 vload 0 predrv_gate_load
XLU1 put1 vload 0 predrv_gate_load
XLU2 put2 vload 0 predrv_gate_load
XLU3 put3 vload 0 predrv_gate_load
XLU4 put4 vload 0 predrv_gate_load
XLU5 put5 vload 0 predrv_gate_load
XLD0 pdt0 vload 0 predrv_gate_load
XLD1 pdt1 vload 0 predrv_gate_load
XLD2 pdt2 vload 0 predrv_gate_load
XLD3 pdt3 vload 0 predrv_gate_load
XLD4 pdt4 vload 0 predrv_gate_load
XLD5 pdt5 vload 0 predrv_gate_load

.control
set num_threads=1
let half = vddv/2
let lo = 0.2*vddv
let hi = 0.8*vddv
let best = -1
let bestdist = 1e9
let ivbest = 0

* run every stagger code on the same PRBS burst
foreach code 0 1 2 3
  let s0 = vddv*(($code eq 1) + ($code eq 3))
  let s1 = vddv*($code ge 2)
  alter @vstg0[dc] = s0
  alter @vstg1[dc] = s1
  tran 10p 21.8n
  echo "stagger code $code simulated"

  let seq = 0
  let spmin = 1
  let spmax = 0
  let edge = 0
  let skew = 0
  let bad = 0
  foreach dir rise fall
    strcmp isfall $dir fall
    if $isfall eq 0
      set back = rise
      let va = hi
      let vb = lo
      let vc = lo
      let vd = hi
    else
      set back = fall
      let va = lo
      let vb = hi
      let vc = hi
      let vd = lo
    end
    let e = 1
    while e le 6
      foreach k 0 1 2 3 4 5

        * find put edge e and the opposite pdt edge
        let tx = -1
        meas tran tx when v(put$k)=$&half $dir=$&e
        let tu$k = tx
        let bad = bad + (tx lt 0)
        let tx = -1
        meas tran tx when v(pdt$k)=$&half $back=$&e
        let td$k = tx
        let bad = bad + (tx lt 0)
        let skew = max(skew, abs(tu$k - td$k))

        * measure 20-80 edges of both taps
        let tx = -1
        meas tran tx trig v(put$k) val=$&va $dir=$&e targ v(put$k) val=$&vb $dir=$&e
        let bad = bad + (tx lt 0)
        let edge = max(edge, tx)
        let tx = -1
        meas tran tx trig v(pdt$k) val=$&vc $back=$&e targ v(pdt$k) val=$&vd $back=$&e
        let bad = bad + (tx lt 0)
        let edge = max(edge, tx)
      end

      * spread and spacing of this edge
      let seq = max(seq, max(tu5 - tu0, td5 - td0))
      let spmin = min(spmin, min(min(min(tu1 - tu0, tu2 - tu1), min(tu3 - tu2, tu4 - tu3)), tu5 - tu4))
      let spmin = min(spmin, min(min(min(td1 - td0, td2 - td1), min(td3 - td2, td4 - td3)), td5 - td4))
      let spmax = max(spmax, max(max(max(tu1 - tu0, tu2 - tu1), max(tu3 - tu2, tu4 - tu3)), tu5 - tu4))
      let spmax = max(spmax, max(max(max(td1 - td0, td2 - td1), max(td3 - td2, td4 - td3)), td5 - td4))
      let e = e + 1
    end
  end

  let iv = 1
  meas tran iv avg i(vdd) from=1n to=21n
  let iv = -iv*1000

  if bad gt 0
    echo "stagger code $code: $&bad measurements failed"
  end
  let seq = seq*1e12
  let edge = edge*1e12
  let spmin = spmin*1e12
  let spmax = spmax*1e12
  let skew = skew*1e12
  echo "seq_ps_stg$code = $&seq"
  echo "edge_ps_stg$code = $&edge"
  echo "spacing_min_ps_stg$code = $&spmin"
  echo "spacing_max_ps_stg$code = $&spmax"
  echo "skew_ps_stg$code = $&skew"
  echo "ivdd_ma_stg$code = $&iv"
  if abs(seq - 225) lt const.bestdist
    let const.bestdist = abs(seq - 225)
    let const.best = $code
    let const.ivbest = iv
  end
end
echo "stg_best = $&const.best"
echo "ivdd_ma = $&const.ivbest"

* check emphasis at the best code, tap 5 must follow !dind
let s0 = vddv*((const.best eq 1) + (const.best eq 3))
let s1 = vddv*(const.best ge 2)
alter @vstg0[dc] = s0
alter @vstg1[dc] = s1
alter @vemph[dc] = vddv
tran 10p 14n
echo "emphasis simulated"
compose bits values 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0
let tx = -1
meas tran tx when v(put0)=$&half rise=1
let lat0 = tx - 2.525e-9
let tx = -1
meas tran tx when v(put5)=$&half fall=1
let lat5 = tx - 3.025e-9
let good = 0
let i = 4
while i lt 24
  let ts = 1e-9 + i*500e-12 + lat0 + 250e-12
  let tq = 1e-9 + i*500e-12 + lat5 + 250e-12
  let now = bits[$&i]
  let prev = bits[$&i - 1]
  foreach k 0 4
    let vs = -1
    meas tran vs find v(put$k) at=$&ts
    let good = good + now*(vs gt hi) + (1 - now)*(vs lt lo)*(vs gt -0.5)
    let vs = -1
    meas tran vs find v(pdt$k) at=$&ts
    let good = good + now*(vs lt lo)*(vs gt -0.5) + (1 - now)*(vs gt hi)
  end
  let vs = -1
  meas tran vs find v(put5) at=$&tq
  let good = good + prev*(vs lt lo)*(vs gt -0.5) + (1 - prev)*(vs gt hi)
  let vs = -1
  meas tran vs find v(pdt5) at=$&tq
  let good = good + prev*(vs gt hi) + (1 - prev)*(vs lt lo)*(vs gt -0.5)
  let i = i + 1
end
let emph_ok = (good eq 120)*(lat0 gt 0)*(lat5 gt 0)
echo "emph_ok = $&emph_ok"

* check termination, every pdt high and every put low
alter @vemph[dc] = 0
alter @vwr[dc] = 0
alter @vodt[dc] = vddv
tran 10p 5n
echo "termination simulated"
let good = 0
foreach k 0 1 2 3 4 5
  let vs = 9
  meas tran vs max v(put$k) from=2n to=5n
  let good = good + (vs lt lo)
  let vs = -9
  meas tran vs min v(pdt$k) from=2n to=5n
  let good = good + (vs gt hi)
end
let odt_ok = (good eq 12)
echo "odt_ok = $&odt_ok"

* check idle, every tap low
alter @vodt[dc] = 0
tran 10p 5n
echo "idle simulated"
let good = 0
foreach k 0 1 2 3 4 5
  let vs = 9
  meas tran vs max v(put$k) from=2n to=5n
  let good = good + (vs lt lo)
  let vs = 9
  meas tran vs max v(pdt$k) from=2n to=5n
  let good = good + (vs lt lo)
end
let idle_ok = (good eq 12)
echo "idle_ok = $&idle_ok"
.endc
