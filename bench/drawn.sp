* Drawn predriver and driver tap sequence

.csparam vddv = {vdd}
.include "$ROOT/ip/heiss_pad.sp"

* Supplies
* The driver's supply nets carry other names than vdd and vddq, because ngspice replaces a
* node past the 99th of an instance line by the parameter of the same name.
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vdrvq vddq_drv 0 {vddq}

* Data, as in the predriver bench
Vdin dins 0 PWL(0p 0 275p 0 325p {vdd} 1775p {vdd} 1825p 0 2275p 0 2325p {vdd} 2775p {vdd} 2825p 0)
Rdin dins din 200
Vdind dinds 0 PWL(0p 0 775p 0 825p {vdd} 2275p {vdd} 2325p 0 2775p 0 2825p {vdd} 3275p {vdd} 3325p 0)
Rdind dinds dind 200

* Controls, write enabled, no de-emphasis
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
Vstg2 stg2s 0 0
Rstg2 stg2s stg2 1k

Xdut din dind wr_en odt_en emph stg0 stg1 stg2
+ put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 vdd 0 heiss_predrv

* Driver at trim code 24 on both sides, pad into 50 ohm
Vcon cons 0 {vdd}
Rcon cons con 1k
Vcoff coffs 0 0
Rcoff coffs coff 1k
Xdrv put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5
+ con con con con con con con con con con con con con con con con con con con con con con con con
+ coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff
+ con con con con con con con con con con con con con con con con con con con con con con con con
+ coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff coff
+ pad vddq_drv vdd_drv 0 heiss_drv
Xpad pad vddq_drv 0 heiss_pad
Rterm pad 0 50

.control
set num_threads=1
let half = vddv/2
let best = 1
let pick = -1
let worst = 0
let failed = 0

* Run every stagger code on the same burst
let code = 0
while code lt 8
  alter @vstg0[dc] = vddv*(code % 2)
  alter @vstg1[dc] = vddv*(floor(code/2) % 2)
  alter @vstg2[dc] = vddv*floor(code/4)
  tran 10p 4n
  echo "stagger code $&code simulated"

  * Tap 0 to tap 5 at half swing on the settled edges, both sides and both directions
  let total = 0
  let far = 225
  foreach side put pdt
    foreach dir rise fall
      let t0 = -1
      let t5 = -1
      meas tran t0 when v({$side}0)=$&half $dir=1
      if t0 gt 0
        meas tran t5 when v({$side}5)=$&half $dir=1 td=$&t0
      end
      let missed = (t0 lt 0) + (t5 lt 0)
      let failed = failed + missed
      let seq = (t5 - t0)*1e12
      if missed eq 0
        echo "seq_c{$&code}_{$side}_{$dir}_ps = $&seq"
      end
      let total = total + seq + 1e6*missed
      if abs(seq - 225) gt abs(far - 225)
        let far = seq
      end
    end
  end

  * Keep the code whose mean sequence lies nearest 225 ps
  * A code slower than one UI loses tap 5's isolated pulses, and its missed measures
  * push its mean out of reach.
  let mean = total/4
  if mean lt 1e5
    echo "seq_c{$&code}_mean_ps = $&mean"
  end
  if abs(mean - 225) lt best*1e12
    let best = abs(mean - 225)*1e-12
    let pick = code
    let worst = far
  end
  let code = code + 1
end

* The figure is the code's sequence furthest from 225 ps of its four
echo "sequence_code = $&pick"
echo "sequence_ps = $&worst"
echo "missed_measures = $&failed"
.endc
