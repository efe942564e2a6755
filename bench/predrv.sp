* Predriver tap sequence and edges on the real driver

.csparam vddv = {vdd}

* Supplies
* The driver's supply nets carry other names than vdd and vddq, because ngspice replaces a
* node past the 99th of an instance line by the parameter of the same name.
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vdrvq vddq_drv 0 {vddq}

* Data
* din runs 1 1 1 0 1 0 from 0.3 ns at 2 Gb/s, dind one UI later, 50 ps edges
Vdin dins 0 PWL(0p 0 275p 0 325p {vdd} 1775p {vdd} 1825p 0 2275p 0 2325p {vdd} 2775p {vdd} 2825p 0)
Rdin dins din 200
Vdind dinds 0 PWL(0p 0 775p 0 825p {vdd} 2275p {vdd} 2325p 0 2775p 0 2825p {vdd} 3275p {vdd} 3325p 0)
Rdind dinds dind 200

* Controls
* wr_en falls and odt_en rises at 4.6 ns and odt_en falls at 5.9 ns, past the end of the
* sequence runs, so only the function check sees them. The code and emph are set between runs.
Vwr wrs 0 PWL(0 {vdd} 4600p {vdd} 4650p 0)
Rwr wrs wr_en 1k
Vodt odts 0 PWL(0 0 4600p 0 4650p {vdd} 5900p {vdd} 5950p 0)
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

* Driver at trim code 24 on both sides, pad into the 50 ohm of the DRAM model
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

* Print the records with 12 digits, so that no digit of a measured crossing is lost.
set numdgt=12
let half = vddv/2
let lo = 0.2*vddv
let hi = 0.8*vddv
let longest = 0
let spread = 0
let sidespread = 0
let isi = 0
let edgemin = 1
let edgemax = 0

* Run every stagger code on the same burst
let code = 0
while code lt 8
  alter @vstg0[dc] = vddv*(code % 2)
  alter @vstg1[dc] = vddv*(floor(code/2) % 2)
  alter @vstg2[dc] = vddv*floor(code/4)
  tran 10p 4n
  echo "stagger code $&code simulated"

  * Take tap crossings of the settled edges (1) and of the isolated ones (2)
* Tap 5 is taken at its first crossing after tap 0, so a code whose sequence exceeds a UI
* loses its isolated pulses on tap 5 and is left out of the pattern figure.
  let eminc = 1
  let emaxc = 0
  foreach side put pdt
    foreach dir rise fall
      foreach n 1 2
        let tx = -1
        meas tran tx when v({$side}0)=$&half $dir=$n
        let first = tx
        let tap0_{$side}_{$dir}_$n = tx
        let tap5_{$side}_{$dir}_$n = -1
        let s_{$side}_{$dir}_$n = -1
        if first gt 0
          let tx = -1
          meas tran tx when v({$side}5)=$&half $dir=1 td=$&first
          let s_{$side}_{$dir}_$n = tx - first
          let tap5_{$side}_{$dir}_$n = tx
        end
      end
      strcmp isfall $dir fall
      foreach k 0 1 2 3 4 5
        let tx = -1
        if $isfall ne 0
          meas tran tx trig v({$side}$k) val=$&lo rise=1 targ v({$side}$k) val=$&hi rise=1
        else
          meas tran tx trig v({$side}$k) val=$&hi fall=1 targ v({$side}$k) val=$&lo fall=1
        end
        let edge_{$side}_{$dir}_$k = tx
        let eminc = min(eminc, tx)
        let emaxc = max(emaxc, tx)
      end
    end
  end

  * Write this code's crossings and edges for bench/predrv_post.py
  * A crossing or edge that was not found is written as -1.
  let code_now = code
  if code eq 0
    print code_now > predrv_codes.txt
  else
    print code_now >> predrv_codes.txt
  end
  foreach side put pdt
    foreach dir rise fall
      print tap0_{$side}_{$dir}_1 tap5_{$side}_{$dir}_1 tap0_{$side}_{$dir}_2 tap5_{$side}_{$dir}_2 >> predrv_codes.txt
      print edge_{$side}_{$dir}_0 edge_{$side}_{$dir}_1 edge_{$side}_{$dir}_2 edge_{$side}_{$dir}_3 edge_{$side}_{$dir}_4 edge_{$side}_{$dir}_5 >> predrv_codes.txt
    end
  end

  * Print this code's sequences and edges
  let ur = s_put_rise_1
  let uf = s_put_fall_1
  let dr = s_pdt_rise_1
  let df = s_pdt_fall_1
  echo "seq_c{$&code}_up_rise = $&ur"
  echo "seq_c{$&code}_up_fall = $&uf"
  echo "seq_c{$&code}_dn_rise = $&dr"
  echo "seq_c{$&code}_dn_fall = $&df"
  echo "edge_c{$&code}_min = $&eminc"
  echo "edge_c{$&code}_max = $&emaxc"

  * Collect the summary figures
  * A code whose sequence exceeds one UI swallows single bits on tap 5, so it is
  * left out of the summary, and so is its step from the code below.
  let smin = min(min(ur, uf), min(dr, df))
  let smax = max(max(ur, uf), max(dr, df))
  let inui = (smin gt 0)*(smax le 500e-12)
  let longest = max(longest, inui*smax)
  let spread = max(spread, inui*max(abs(ur - uf), abs(dr - df)))
  let sidespread = max(sidespread, inui*max(abs(ur - dr), abs(uf - df)))
  let usable = (smax le 300e-12)*(min(min(s_put_rise_2, s_put_fall_2), min(s_pdt_rise_2, s_pdt_fall_2)) gt 0)
  let isi = max(isi, usable*max(abs(s_put_rise_2 - ur), abs(s_put_fall_2 - uf)))
  let isi = max(isi, usable*max(abs(s_pdt_rise_2 - dr), abs(s_pdt_fall_2 - df)))
  if usable gt 0
    let edgemin = min(edgemin, eminc)
    let edgemax = max(edgemax, emaxc)
  end
  let code = code + 1
end

* Check the taps at code 0 with emph set, then in termination and idle
* At 4.5 ns din has been low for 1.7 ns and dind for 1.2 ns, so only tap 5 is asserted.
alter @vstg0[dc] = 0
alter @vstg1[dc] = 0
alter @vstg2[dc] = 0
alter @vemph[dc] = vddv
tran 10p 7.2n
echo "function check simulated"
let good = 0
foreach k 0 1 2 3 4 5
  let level = ($k eq 5)
  let vs = -1
  meas tran vs find v(put$k) at=4.5n
  let good = good + level*(vs gt hi) + (1 - level)*(vs lt lo)*(vs gt -0.5)
  let vs = -1
  meas tran vs find v(pdt$k) at=4.5n
  let good = good + level*(vs lt lo)*(vs gt -0.5) + (1 - level)*(vs gt hi)
  let vs = -1
  meas tran vs find v(put$k) at=5.8n
  let good = good + (vs lt lo)*(vs gt -0.5)
  let vs = -1
  meas tran vs find v(pdt$k) at=5.8n
  let good = good + (vs gt hi)
  let vs = -1
  meas tran vs find v(put$k) at=7.1n
  let good = good + (vs lt lo)*(vs gt -0.5)
  let vs = -1
  meas tran vs find v(pdt$k) at=7.1n
  let good = good + (vs lt lo)*(vs gt -0.5)
end
let function_ok = (good eq 36)

* Print the summary, figures in ps carry it in their name
* The pattern and edge figures cover the codes up to 300 ps, which the stagger table may pick.
* The window, step and failed measure figures come from bench/predrv_post.py.
let longest = longest*1e12
let spread = spread*1e12
let sidespread = sidespread*1e12
let isi = isi*1e12
let edgemin = edgemin*1e12
let edgemax = edgemax*1e12
echo "longest_sequence_ps = $&longest"
echo "rise_fall_spread_ps = $&spread"
echo "up_down_spread_ps = $&sidespread"
echo "pattern_spread_ps = $&isi"
echo "edge_min_ps = $&edgemin"
echo "edge_max_ps = $&edgemax"
echo "function_ok = $&function_ok"
.endc
