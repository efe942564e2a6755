* deser8 isolated 16-bit bursts

.csparam vddv = {vdd}
Vvdd vdd 0 {vdd}

* delayed strobe, static low for the 4 ns preamble, 22 edges, then stopped
Vclk clks 0 PWL(
+ 0.000n 0 3.980n 0 4.020n {vdd} 4.480n {vdd} 4.520n 0 4.980n 0 5.020n {vdd} 5.480n {vdd}
+ 5.520n 0 5.980n 0 6.020n {vdd} 6.480n {vdd} 6.520n 0 6.980n 0 7.020n {vdd} 7.480n {vdd}
+ 7.520n 0 7.980n 0 8.020n {vdd} 8.480n {vdd} 8.520n 0 8.980n 0 9.020n {vdd} 9.480n {vdd}
+ 9.520n 0 9.980n 0 10.020n {vdd} 10.480n {vdd} 10.520n 0 10.980n 0 11.020n {vdd}
+ 11.480n {vdd} 11.520n 0 11.980n 0 12.020n {vdd} 12.480n {vdd} 12.520n 0 12.980n 0
+ 13.020n {vdd} 13.480n {vdd} 13.520n 0 13.980n 0 14.020n {vdd} 14.480n {vdd} 14.520n 0
+ )
Vclkb clkbs 0 PWL(
+ 0.000n {vdd} 3.980n {vdd} 4.020n 0 4.480n 0 4.520n {vdd} 4.980n {vdd} 5.020n 0 5.480n 0
+ 5.520n {vdd} 5.980n {vdd} 6.020n 0 6.480n 0 6.520n {vdd} 6.980n {vdd} 7.020n 0 7.480n 0
+ 7.520n {vdd} 7.980n {vdd} 8.020n 0 8.480n 0 8.520n {vdd} 8.980n {vdd} 9.020n 0 9.480n 0
+ 9.520n {vdd} 9.980n {vdd} 10.020n 0 10.480n 0 10.520n {vdd} 10.980n {vdd} 11.020n 0
+ 11.480n 0 11.520n {vdd} 11.980n {vdd} 12.020n 0 12.480n 0 12.520n {vdd} 12.980n {vdd}
+ 13.020n 0 13.480n 0 13.520n {vdd} 13.980n {vdd} 14.020n 0 14.480n 0 14.520n {vdd}
+ )

* reset released at 2 ns in the static preamble
Vrst rsts 0 PWL(0 {vdd} 1.98n {vdd} 2.02n 0)

* One deserialiser per k. The sampler outputs change 300 ps after their strobe edge
* (the sampler's clock-to-q at 20 mV), and read the complement of the burst's first
* and last bits outside the burst. The 5 fF loads stand for the 8:16 stage.

* k = 0, wp = 000, edge n samples bit n - 4, words 127 and 32
Vdr0 drs0 0 PWL(
+ 0.000n 0 6.270n 0 6.330n {vdd} 10.270n {vdd} 10.330n 0 14.270n 0 14.330n {vdd}
+ )
Rdr0 drs0 drk0 1k
Vdf0 dfs0 0 PWL(
+ 0.000n 0 6.770n 0 6.830n {vdd} 9.770n {vdd} 9.830n 0 12.770n 0 12.830n {vdd} 13.770n {vdd}
+ 13.830n 0 14.770n 0 14.830n {vdd}
+ )
Rdf0 dfs0 dfk0 1k
Rclk0 clks clkk0 50
Rclkb0 clkbs clkbk0 50
Rrst0 rsts rstk0 50
Rwp0k0 0 wp0k0 1k
Rwp1k0 0 wp1k0 1k
Rwp2k0 0 wp2k0 1k
X0 drk0 dfk0 clkk0 clkbk0 rstk0 wp0k0 wp1k0 wp2k0 q0k0 q1k0 q2k0 q3k0 q4k0 q5k0 q6k0 q7k0 rclkk0 vdd 0 heiss_deser8
Cq0k0 q0k0 0 5f
Cq1k0 q1k0 0 5f
Cq2k0 q2k0 0 5f
Cq3k0 q3k0 0 5f
Cq4k0 q4k0 0 5f
Cq5k0 q5k0 0 5f
Cq6k0 q6k0 0 5f
Cq7k0 q7k0 0 5f
Crclkk0 rclkk0 0 20f

* k = 1, wp = 001, edge n samples bit n - 3, words 24 and 138
Vdr1 drs1 0 PWL(
+ 0.000n {vdd} 6.270n {vdd} 6.330n 0 7.270n 0 7.330n {vdd} 8.270n {vdd} 8.330n 0 10.270n 0
+ 10.330n {vdd} 12.270n {vdd} 12.330n 0 13.270n 0 13.330n {vdd} 14.270n {vdd} 14.330n 0
+ )
Rdr1 drs1 drk1 1k
Vdf1 dfs1 0 PWL(
+ 0.000n {vdd} 5.770n {vdd} 5.830n 0 7.770n 0 7.830n {vdd} 8.770n {vdd} 8.830n 0
+ )
Rdf1 dfs1 dfk1 1k
Rclk1 clks clkk1 50
Rclkb1 clkbs clkbk1 50
Rrst1 rsts rstk1 50
Rwp0k1 vdd wp0k1 1k
Rwp1k1 0 wp1k1 1k
Rwp2k1 0 wp2k1 1k
X1 drk1 dfk1 clkk1 clkbk1 rstk1 wp0k1 wp1k1 wp2k1 q0k1 q1k1 q2k1 q3k1 q4k1 q5k1 q6k1 q7k1 rclkk1 vdd 0 heiss_deser8
Cq0k1 q0k1 0 5f
Cq1k1 q1k1 0 5f
Cq2k1 q2k1 0 5f
Cq3k1 q3k1 0 5f
Cq4k1 q4k1 0 5f
Cq5k1 q5k1 0 5f
Cq6k1 q6k1 0 5f
Cq7k1 q7k1 0 5f
Crclkk1 rclkk1 0 20f

* k = 2, wp = 010, edge n samples bit n - 2, words 39 and 154
Vdr2 drs2 0 PWL(
+ 0.000n 0 5.270n 0 5.330n {vdd} 7.270n {vdd} 7.330n 0 11.270n 0 11.330n {vdd} 12.270n {vdd}
+ 12.330n 0
+ )
Rdr2 drs2 drk2 1k
Vdf2 dfs2 0 PWL(
+ 0.000n 0 5.770n 0 5.830n {vdd} 6.770n {vdd} 6.830n 0 7.770n 0 7.830n {vdd} 8.770n {vdd}
+ 8.830n 0 9.770n 0 9.830n {vdd} 11.770n {vdd} 11.830n 0 12.770n 0 12.830n {vdd}
+ 13.770n {vdd} 13.830n 0
+ )
Rdf2 dfs2 dfk2 1k
Rclk2 clks clkk2 50
Rclkb2 clkbs clkbk2 50
Rrst2 rsts rstk2 50
Rwp0k2 0 wp0k2 1k
Rwp1k2 vdd wp1k2 1k
Rwp2k2 0 wp2k2 1k
X2 drk2 dfk2 clkk2 clkbk2 rstk2 wp0k2 wp1k2 wp2k2 q0k2 q1k2 q2k2 q3k2 q4k2 q5k2 q6k2 q7k2 rclkk2 vdd 0 heiss_deser8
Cq0k2 q0k2 0 5f
Cq1k2 q1k2 0 5f
Cq2k2 q2k2 0 5f
Cq3k2 q3k2 0 5f
Cq4k2 q4k2 0 5f
Cq5k2 q5k2 0 5f
Cq6k2 q6k2 0 5f
Cq7k2 q7k2 0 5f
Crclkk2 rclkk2 0 20f

* k = 3, wp = 011, edge n samples bit n - 1, words 43 and 95
Vdr3 drs3 0 PWL(
+ 0.000n 0 5.270n 0 5.330n {vdd} 8.270n {vdd} 8.330n 0 9.270n 0 9.330n {vdd} 11.270n {vdd}
+ 11.330n 0 13.270n 0 13.330n {vdd}
+ )
Rdr3 drs3 drk3 1k
Vdf3 dfs3 0 PWL(
+ 0.000n 0 4.770n 0 4.830n {vdd} 5.770n {vdd} 5.830n 0 8.770n 0 8.830n {vdd}
+ )
Rdf3 dfs3 dfk3 1k
Rclk3 clks clkk3 50
Rclkb3 clkbs clkbk3 50
Rrst3 rsts rstk3 50
Rwp0k3 vdd wp0k3 1k
Rwp1k3 vdd wp1k3 1k
Rwp2k3 0 wp2k3 1k
X3 drk3 dfk3 clkk3 clkbk3 rstk3 wp0k3 wp1k3 wp2k3 q0k3 q1k3 q2k3 q3k3 q4k3 q5k3 q6k3 q7k3 rclkk3 vdd 0 heiss_deser8
Cq0k3 q0k3 0 5f
Cq1k3 q1k3 0 5f
Cq2k3 q2k3 0 5f
Cq3k3 q3k3 0 5f
Cq4k3 q4k3 0 5f
Cq5k3 q5k3 0 5f
Cq6k3 q6k3 0 5f
Cq7k3 q7k3 0 5f
Crclkk3 rclkk3 0 20f

* k = 4, wp = 100, edge n samples bit n - 0, words 56 and 146
Vdr4 drs4 0 PWL(
+ 0.000n {vdd} 4.270n {vdd} 4.330n 0 6.270n 0 6.330n {vdd} 7.270n {vdd} 7.330n 0 10.270n 0
+ 10.330n {vdd} 11.270n {vdd} 11.330n 0
+ )
Rdr4 drs4 drk4 1k
Vdf4 dfs4 0 PWL(
+ 0.000n {vdd} 4.770n {vdd} 4.830n 0 5.770n 0 5.830n {vdd} 7.770n {vdd} 7.830n 0 8.770n 0
+ 8.830n {vdd} 9.770n {vdd} 9.830n 0 11.770n 0 11.830n {vdd} 12.770n {vdd} 12.830n 0
+ )
Rdf4 dfs4 dfk4 1k
Rclk4 clks clkk4 50
Rclkb4 clkbs clkbk4 50
Rrst4 rsts rstk4 50
Rwp0k4 0 wp0k4 1k
Rwp1k4 0 wp1k4 1k
Rwp2k4 vdd wp2k4 1k
X4 drk4 dfk4 clkk4 clkbk4 rstk4 wp0k4 wp1k4 wp2k4 q0k4 q1k4 q2k4 q3k4 q4k4 q5k4 q6k4 q7k4 rclkk4 vdd 0 heiss_deser8
Cq0k4 q0k4 0 5f
Cq1k4 q1k4 0 5f
Cq2k4 q2k4 0 5f
Cq3k4 q3k4 0 5f
Cq4k4 q4k4 0 5f
Cq5k4 q5k4 0 5f
Cq6k4 q6k4 0 5f
Cq7k4 q7k4 0 5f
Crclkk4 rclkk4 0 20f

.control
set num_threads=1
option klu
tran 10p 16.5n 0 10p
let vth = vddv / 2
let window = 3.5n

* sent bits, PRBS7 from the all-ones seed, burst k holds bits 16k to 16k + 15
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1

* find crossings from the vectors, since a meas that finds nothing is an error here
let t = time
let index = vector(length(t))
let final = length(t) - 1
let before = final - 1
let t0 = t[0,$&before]
let t1 = t[1,$&final]

let errors = 0
let bits = 0
let setup = window
let hold = window
foreach k 0 1 2 3 4
  let kk = $k
  let r0 = v(rclkk$k)[0,$&before]
  let r1 = v(rclkk$k)[1,$&final]
  let rising = (r0 lt vth) * (r1 ge vth)
  let rises = t0 + (vth - r0) * (t1 - t0) / (r1 - r0 + 1 - rising)
  foreach w 0 1
    let word = $w

    * take the first rclk rising edge after the strobe edge that samples the word's last bit
    * A word without one never arrives, and its 8 bits count as wrong.
    let last = 4.0n + (11 - kk + 8 * word) * 0.5n
    let found = rising * (rises gt last)
    let tr = vecmin(found * rises + (1 - found))
    let value = -1
    let sentvalue = 0
    let wrong = 8
    if tr lt 1
      let value = 0
      let wrong = 0
      let bits = bits + 8
      let at = vecmax((t le tr) * index)
      let i = 0
      foreach out q0 q1 q2 q3 q4 q5 q6 q7
        set node = {$out}k{$k}
        let level = v($node)[$&at]
        let expected = sent[16 * kk + 8 * word + i]
        let got = level gt vth
        if got ne expected
          let wrong = wrong + 1
        end
        let value = value + got * 2 ^ i
        let sentvalue = sentvalue + expected * 2 ^ i

        * measure margins to the q crossings on either side of the edge
        * A q that does not cross again before the run ends never changes, since the
        * strobe has stopped 2 ns before, so it sets no hold limit.
        let q0 = v($node)[0,$&before]
        let q1 = v($node)[1,$&final]
        let change = (q0 gt vth) ne (q1 gt vth)
        let crossings = t0 + (vth - q0) * (t1 - t0) / (q1 - q0 + 1 - change)
        let earlier = change * (crossings gt tr - window) * (crossings lt tr)
        let later = change * (crossings ge tr)
        let previous = vecmax(earlier * crossings + (1 - earlier) * (tr - window))
        let next = vecmin(later * crossings + (1 - later) * (tr + window))
        if tr - previous lt setup
          let setup = tr - previous
        end
        if next - tr lt hold
          let hold = next - tr
        end
        let i = i + 1
      end
    end
    let errors = errors + wrong
    set figure = k{$k}_word{$w}
    echo "$figure = $&value"
    set figure = k{$k}_sent{$w}
    echo "$figure = $&sentvalue"
    set figure = k{$k}_errors{$w}
    echo "$figure = $&wrong"
  end
end

* report
let rclk_setup_ps = setup * 1e12
let rclk_hold_ps = hold * 1e12
echo "burst_errors = $&errors"
echo "burst_bits = $&bits"
echo "rclk_setup_ps = $&rclk_setup_ps"
echo "rclk_hold_ps = $&rclk_hold_ps"
.endc

.end

