* HEISS strobe delay line

* supply and code lines
Vdd vdd 0 {vdd}
Vc0 cs0 0 0
Vc1 cs1 0 0
Vc2 cs2 0 0
Vc3 cs3 0 0
Vc4 cs4 0 0
Vc5 cs5 0 0
Rc0 cs0 c0 1k
Rc1 cs1 c1 1k
Rc2 cs2 c2 1k
Rc3 cs3 c3 1k
Rc4 cs4 c4 1k
Rc5 cs5 c5 1k

* 1 GHz strobe with 40 ps edges behind 50 ohm and two kit inverters
Vsrc src 0 PULSE(0 {vdd} 20p 40p 40p 460p 1n)
Rsrc src srcr 50
XA1 srcr a1 vdd 0 heiss_delay_inv
XA2 a1 in vdd 0 heiss_delay_inv

XDLY in c0 c1 c2 c3 c4 c5 out vdd 0 heiss_dly

* about 10 fF of clock buffer input
XL out ld vdd 0 heiss_delay_load

.subckt heiss_delay_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt heiss_delay_load a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.control
set num_threads=1
let half = @vdd[dc] / 2
let high = @vdd[dc]
let failures = 0

* Print the records with 12 digits, so that no digit of a measured delay is lost.
set numdgt=12

* Stop every code at the same time, so a code whose delay jumps still has its edges inside the run.
* 4.2 ns holds the second rising edge of the slowest code at the slow corner (about 3.71 ns) with margin.
let stop = 4.2e-9

let code = 0
while code lt 64

  * set the code
  let lv0 = (code % 2) * high
  let lv1 = (floor(code / 2) % 2) * high
  let lv2 = (floor(code / 4) % 2) * high
  let lv3 = (floor(code / 8) % 2) * high
  let lv4 = (floor(code / 16) % 2) * high
  let lv5 = (floor(code / 32) % 2) * high
  alter vc0 dc = $&lv0
  alter vc1 dc = $&lv1
  alter vc2 dc = $&lv2
  alter vc3 dc = $&lv3
  alter vc4 dc = $&lv4
  alter vc5 dc = $&lv5

  tran 15p $&stop
  set run = $curplot

  * Preset every measure in the new plot, because a failed meas leaves the vector as it was.
  let tdr = -1
  let tdf = -1
  let first = -1
  let width = -1
  let outrise = -1
  let outfall = -1
  let top = 0
  let bottom = high

  * Measure the first falling and second rising edges, because the first edge after the static input starts from fully settled nodes.
  meas tran tdf trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
  meas tran tdr trig v(in) val=$&half rise=2 targ v(out) val=$&half rise=2
  meas tran first trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
  meas tran width trig v(out) val=$&half rise=1 targ v(out) val=$&half fall=1
  meas tran outrise when v(out)=$&half rise=1
  meas tran outfall when v(out)=$&half fall=1
  if outrise gt 0
    if outfall gt outrise
      meas tran top max v(out) from=$&outrise to=$&outfall
      meas tran bottom min v(out) from=$&outfall to=$&stop
    end
  end

  * check every measure
  let lost = 0
  if tdr le 0
    let lost = lost + 1
    echo code $&code: second rising edge not found before $&stop s
  end
  if tdf le 0
    let lost = lost + 1
    echo code $&code: first falling edge not found before $&stop s
  end
  if first le 0
    let lost = lost + 1
    echo code $&code: first rising edge not found
  end
  if outrise le 0
    let lost = lost + 1
    echo code $&code: output never rises
  end
  if outfall le outrise
    let lost = lost + 1
    echo code $&code: output never falls after its first rise
  end
  let width_now = 1e12 * width
  if abs(width_now - 500) gt 50
    let lost = lost + 1
    echo code $&code: first pulse $&width_now ps wide
  end
  let shift_check = 1e12 * abs(first - tdr)
  if shift_check gt 100
    let lost = lost + 1
    echo code $&code: first and second rising delays differ by $&shift_check ps
  end
  let top_now = top / high
  let bottom_now = bottom / high
  if top_now lt 0.95
    let lost = lost + 1
    echo code $&code: first pulse reaches only $&top_now of VDD
  end
  if bottom_now gt 0.05
    let lost = lost + 1
    echo code $&code: low level $&bottom_now of VDD
  end

  * report the code
  let rise_now = 1e12 * tdr
  let fall_now = 1e12 * tdf
  let shift_now = 1e12 * (first - tdr)
  echo code $&code rise $&rise_now ps fall $&fall_now ps, first edge $&shift_now ps late, first pulse $&width_now ps

  * write the code's record for bench/delay_post.py
  let code_now = code
  if code eq 0
    print code_now tdr tdf lost > delay_codes.txt
  else
    print code_now tdr tdf lost >> delay_codes.txt
  end
  setplot const
  let failures = failures + {$run}.lost
  destroy $run
  let code = code + 1
end

* The step figures come from bench/delay_post.py, which refuses a record with a lost measure.
echo "failed_measures = $&failures"
.endc
.end
