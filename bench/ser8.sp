* ser8 testbench

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* clock phases, all rising edges at 0 mod 4 ns, 40 ps edges behind 100 ohm
V250 s250 0 PULSE({vdd} 0 1.98n 40p 40p 1.96n 4n)
V500 s500 0 PULSE({vdd} 0 0.98n 40p 40p 0.96n 2n)
V1G s1g 0 PULSE({vdd} 0 0.48n 40p 40p 0.46n 1n)
R250 s250 ph250 100
R500 s500 ph500 100
R1G s1g ph1g 100

* data words launched 0.25 ns after each ph250 rising edge, zeros first and last
VD0 sd0 0 PWL(0 0 4.25n 0 4.29n {vdd} 8.25n {vdd} 8.29n 0 16.25n 0 16.29n {vdd} 20.25n {vdd} 20.29n 0 24.25n 0 24.29n {vdd} 28.25n {vdd} 28.29n 0)
RD0 sd0 d0 100
VD1 sd1 0 PWL(0 0)
RD1 sd1 d1 100
VD2 sd2 0 PWL(0 0 12.25n 0 12.29n {vdd} 16.25n {vdd} 16.29n 0 20.25n 0 20.29n {vdd} 24.25n {vdd} 24.29n 0)
RD2 sd2 d2 100
VD3 sd3 0 PWL(0 0 12.25n 0 12.29n {vdd} 16.25n {vdd} 16.29n 0 20.25n 0 20.29n {vdd} 28.25n {vdd} 28.29n 0)
RD3 sd3 d3 100
VD4 sd4 0 PWL(0 0 8.25n 0 8.29n {vdd} 28.25n {vdd} 28.29n 0)
RD4 sd4 d4 100
VD5 sd5 0 PWL(0 0 12.25n 0 12.29n {vdd} 16.25n {vdd} 16.29n 0 24.25n 0 24.29n {vdd} 28.25n {vdd} 28.29n 0)
RD5 sd5 d5 100
VD6 sd6 0 PWL(0 0 4.25n 0 4.29n {vdd} 12.25n {vdd} 12.29n 0 16.25n 0 16.29n {vdd} 28.25n {vdd} 28.29n 0)
RD6 sd6 d6 100
VD7 sd7 0 PWL(0 0 4.25n 0 4.29n {vdd} 8.25n {vdd} 8.29n 0 16.25n 0 16.29n {vdd} 20.25n {vdd} 20.29n 0 24.25n 0 24.29n {vdd} 28.25n {vdd} 28.29n 0)
RD7 sd7 d7 100

* device under test
XCK ph250 ph500 ph1g ck250 ck250b ck500 ck500b ck1g ck1gb vdd vss heiss_clkbuf
XSER d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb q qd vdd vss heiss_ser8

* predriver inputs, 6 fF of gate each plus 5 fF of wire, on their own supply
Vload vddl 0 {vdd}
XMPLQ lq q vddl vddl sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMNLQ lq q vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
CWQ q vss 5f
CLQ lq vss 5f
XMPLQD lqd qd vddl vddl sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMNLQD lqd qd vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
CWQD qd vss 5f
CLQD lqd vss 5f

.control
set num_threads=1
tran 1p 33n 0 5p
linearize v(q) v(qd) v(ck1g) v(ck1gb) v(vdd) i(Vvdd)
let dt = 1p
let n = length(time)
let index = vector(n - 1)
let vhigh = mean(v(vdd))
let vhalf = vhigh/2

* expected bits, word 0 launched on the ph250 edge at 4 ns
compose pattern values 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1
let nbits = length(pattern)

* find the first rise of q after 7 ns, which starts d0 of word 0
let above = v(q) gt vhalf
let step = above[1,n-1] - above[0,n-2]
let start = floor(7n/dt)
let score = (step gt 0.5)*(index gt start)*index + (1 - (step gt 0.5)*(index gt start))*2*n
let k = vecmin(score)
let tq = -1
if k < n - 1
  let tq = time[k] + (vhalf - v(q)[k])/(v(q)[k+1] - v(q)[k])*dt
end
let latency_ns = (tq - 4n)*1e9

* sample q and qd at UI centres, qd one UI later
let errors = 0
let qd_errors = 0
let i = 0
while i < nbits
  let kq = floor((tq + (i + 0.5)*500p)/dt + 0.5)
  let kd = kq + floor(500p/dt + 0.5)
  if (tq < 0) | (kd > n - 1)
    let errors = errors + 1
    let qd_errors = qd_errors + 1
  else
    if (v(q)[kq] gt vhalf) ne pattern[i]
      let errors = errors + 1
    end
    if (v(qd)[kd] gt vhalf) ne pattern[i]
      let qd_errors = qd_errors + 1
    end
  end
  let i = i + 1
end
let bits = nbits

* measure mean 20-80% edge times of q and qd
let window = (time gt 7n)*(time lt 31.5n)
let lo = 0.2*vhigh
let hi = 0.8*vhigh
let qmid = (v(q) gt lo)*(v(q) lt hi)*window
let qdmid = (v(qd) gt lo)*(v(qd) lt hi)*window
let qturns = mean(abs(step)*window[0,n-2])*(n - 1)
let aboved = v(qd) gt vhalf
let stepd = aboved[1,n-1] - aboved[0,n-2]
let qdturns = mean(abs(stepd)*window[0,n-2])*(n - 1)
let q_edge_ps = -1
let qd_edge_ps = -1
if (qturns > 0) & (qdturns > 0)
  let q_edge_ps = mean(qmid)*n*dt/qturns*1e12
  let qd_edge_ps = mean(qdmid)*n*dt/qdturns*1e12
end

* measure the spread of q crossings against the UI grid of its first edge
let flips = (abs(step) gt 0.5)*window[0,n-2]
let early = 1
let late = -1
let k = 0
let found = 1
while found
  let score = flips*(index gt k)*index + (1 - flips*(index gt k))*2*n
  let k = vecmin(score)
  if k < n - 1
    let tc = time[k] + (vhalf - v(q)[k])/(v(q)[k+1] - v(q)[k])*dt
    let offset = tc - tq - floor((tc - tq)/500p + 0.5)*500p
    let early = min(early, offset)
    let late = max(late, offset)
  else
    let found = 0
  end
end
let q_spread_ps = (late - early)*1e12

* measure the delay of qd behind q
let scored = (stepd gt 0.5)*(index gt start)*index + (1 - (stepd gt 0.5)*(index gt start))*2*n
let kd = vecmin(scored)
let qd_delay_ps = -1
if kd < n - 1
  let qd_delay_ps = (time[kd] + (vhalf - v(qd)[kd])/(v(qd)[kd+1] - v(qd)[kd])*dt - tq)*1e12
end

* measure ck1g rising against ck1gb falling after 8 ns
let ska = v(ck1g) gt vhalf
let skb = v(ck1gb) gt vhalf
let sa = ska[1,n-1] - ska[0,n-2]
let sb = skb[1,n-1] - skb[0,n-2]
let skew_start = floor(8n/dt)
let ka = vecmin((sa gt 0.5)*(index gt skew_start)*index + (1 - (sa gt 0.5)*(index gt skew_start))*2*n)
let kb = vecmin((sb lt -0.5)*(index gt skew_start)*index + (1 - (sb lt -0.5)*(index gt skew_start))*2*n)
let ck1g_skew_ps = 1e6
if (ka < n - 1) & (kb < n - 1)
  let ta = time[ka] + (vhalf - v(ck1g)[ka])/(v(ck1g)[ka+1] - v(ck1g)[ka])*dt
  let tb = time[kb] + (vhalf - v(ck1gb)[kb])/(v(ck1gb)[kb+1] - v(ck1gb)[kb])*dt
  let ck1g_skew_ps = (ta - tb)*1e12
end

* average supply current over six words
let ivdd_ma = -mean(i(Vvdd)[floor(8n/dt),floor(32n/dt)])*1e3

* flag a failed edge search as errors
if (tq < 0) | (q_edge_ps < 0) | (qd_delay_ps < 0)
  echo edge search failed
  let errors = errors + nbits
end
echo "errors = $&errors"
echo "qd_errors = $&qd_errors"
echo "bits = $&bits"
echo "latency_ns = $&latency_ns"
echo "q_edge_ps = $&q_edge_ps"
echo "qd_edge_ps = $&qd_edge_ps"
echo "qd_delay_ps = $&qd_delay_ps"
echo "q_spread_ps = $&q_spread_ps"
echo "ck1g_skew_ps = $&ck1g_skew_ps"
echo "ivdd_ma = $&ivdd_ma"
.endc

.end
