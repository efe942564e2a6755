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
X1n o1 in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1p o1 in vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2n o2 in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X2p o2 in vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X3n o3 in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X3p o3 in vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X4n o4 in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4p o4 in vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X5n o5 in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X5p o5 in vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X6n o6 in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X6p o6 in vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X7n o7 in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X7p o7 in vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X8n o8 in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X8p o8 in vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X9n o9 in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X9p o9 in vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
let stg0v = vector(4)
let stg1v = vector(4)
let stg0v[1] = vddv
let stg0v[3] = vddv
let stg1v[2] = vddv
let stg1v[3] = vddv
let ivmax = 0

* run every stagger code on the same PRBS burst
foreach code 0 1 2 3
  alter @vstg0[dc] = stg0v[$code]
  alter @vstg1[dc] = stg1v[$code]
  tran 2p 21.8n
  echo "stagger code $code simulated"

  let seq = 0
  let spmin = 1
  let spmax = 0
  let edge = 0
  let skew = 0
  let bad = 0
  foreach dir rise fall
    let e = 1
    while e le 6
      let tput = vector(6)
      let tpdt = vector(6)
      foreach k 0 1 2 3 4 5

        * find put edge e and the opposite pdt edge
        let tx = -1
        meas tran tx when v(put$k)=$&half $dir=$&e
        let tput[$k] = tx
        if tx < 0
          let bad = bad + 1
        end
        let tx = -1
        if $dir eq rise
          meas tran tx when v(pdt$k)=$&half fall=$&e
        else
          meas tran tx when v(pdt$k)=$&half rise=$&e
        end
        let tpdt[$k] = tx
        if tx < 0
          let bad = bad + 1
        end

        * measure 20-80 edges of both taps
        let tx = -1
        if $dir eq rise
          meas tran tx trig v(put$k) val=$&lo rise=$&e targ v(put$k) val=$&hi rise=$&e
        else
          meas tran tx trig v(put$k) val=$&hi fall=$&e targ v(put$k) val=$&lo fall=$&e
        end
        if tx < 0
          let bad = bad + 1
        end
        if tx > edge
          let edge = tx
        end
        let tx = -1
        if $dir eq rise
          meas tran tx trig v(pdt$k) val=$&hi fall=$&e targ v(pdt$k) val=$&lo fall=$&e
        else
          meas tran tx trig v(pdt$k) val=$&lo rise=$&e targ v(pdt$k) val=$&hi rise=$&e
        end
        if tx < 0
          let bad = bad + 1
        end
        if tx > edge
          let edge = tx
        end

        if abs(tput[$k] - tpdt[$k]) > skew
          let skew = abs(tput[$k] - tpdt[$k])
        end
      end

      * spread and spacing of this edge
      let sequp = tput[5] - tput[0]
      let seqdn = tpdt[5] - tpdt[0]
      let seq = max(seq, max(sequp, seqdn))
      foreach k 0 1 2 3 4
        let sp1 = tput[$k + 1] - tput[$k]
        let sp2 = tpdt[$k + 1] - tpdt[$k]
        let spmin = min(spmin, min(sp1, sp2))
        let spmax = max(spmax, max(sp1, sp2))
      end
      let e = e + 1
    end
  end

  let iv = -1
  meas tran iv avg i(vdd) from=1n to=21n
  let iv = -iv*1000
  let ivmax = max(ivmax, iv)

  if bad > 0
    echo "stagger code $code: $&bad measurements failed"
  end
  echo "seq_ps_stg$code = $&{seq*1e12}"
  echo "edge_ps_stg$code = $&{edge*1e12}"
  echo "spacing_min_ps_stg$code = $&{spmin*1e12}"
  echo "spacing_max_ps_stg$code = $&{spmax*1e12}"
  echo "skew_ps_stg$code = $&{skew*1e12}"
  echo "ivdd_ma_stg$code = $&iv"
end
.endc
