* deser8 testbench

.csparam vddv = {vdd}
Vvdd vdd 0 {vdd}

* strobe, static low until the first rising edge at 4 ns
Vclk clks 0 PWL(
+ 0n 0 3.98n 0 4.02n {vdd} 4.48n {vdd} 4.52n 0 4.98n 0 5.02n {vdd} 5.48n {vdd}
+ 5.52n 0 5.98n 0 6.02n {vdd} 6.48n {vdd} 6.52n 0 6.98n 0 7.02n {vdd} 7.48n {vdd}
+ 7.52n 0 7.98n 0 8.02n {vdd} 8.48n {vdd} 8.52n 0 8.98n 0 9.02n {vdd} 9.48n {vdd}
+ 9.52n 0 9.98n 0 10.02n {vdd} 10.48n {vdd} 10.52n 0 10.98n 0 11.02n {vdd} 11.48n {vdd}
+ 11.52n 0 11.98n 0 12.02n {vdd} 12.48n {vdd} 12.52n 0 12.98n 0 13.02n {vdd} 13.48n {vdd}
+ 13.52n 0 13.98n 0 14.02n {vdd} 14.48n {vdd} 14.52n 0 14.98n 0 15.02n {vdd} 15.48n {vdd}
+ 15.52n 0 15.98n 0 16.02n {vdd} 16.48n {vdd} 16.52n 0 16.98n 0 17.02n {vdd} 17.48n {vdd}
+ 17.52n 0 17.98n 0 18.02n {vdd} 18.48n {vdd} 18.52n 0 18.98n 0 19.02n {vdd} 19.48n {vdd}
+ 19.52n 0 19.98n 0 20.02n {vdd} 20.48n {vdd} 20.52n 0 20.98n 0 21.02n {vdd} 21.48n {vdd}
+ 21.52n 0 21.98n 0 22.02n {vdd} 22.48n {vdd} 22.52n 0 22.98n 0 23.02n {vdd} 23.48n {vdd}
+ 23.52n 0 23.98n 0 24.02n {vdd} 24.48n {vdd} 24.52n 0 24.98n 0 25.02n {vdd} 25.48n {vdd}
+ 25.52n 0 25.98n 0 26.02n {vdd} 26.48n {vdd} 26.52n 0 26.98n 0 27.02n {vdd} 27.48n {vdd}
+ 27.52n 0 27.98n 0 28.02n {vdd} 28.48n {vdd} 28.52n 0 28.98n 0 29.02n {vdd} 29.48n {vdd}
+ 29.52n 0 29.98n 0 30.02n {vdd} 30.48n {vdd} 30.52n 0
+ )
Rclk clks clk 50
Vclkb clkbs 0 PWL(
+ 0n {vdd} 3.98n {vdd} 4.02n 0 4.48n 0 4.52n {vdd} 4.98n {vdd} 5.02n 0 5.48n 0
+ 5.52n {vdd} 5.98n {vdd} 6.02n 0 6.48n 0 6.52n {vdd} 6.98n {vdd} 7.02n 0 7.48n 0
+ 7.52n {vdd} 7.98n {vdd} 8.02n 0 8.48n 0 8.52n {vdd} 8.98n {vdd} 9.02n 0 9.48n 0
+ 9.52n {vdd} 9.98n {vdd} 10.02n 0 10.48n 0 10.52n {vdd} 10.98n {vdd} 11.02n 0 11.48n 0
+ 11.52n {vdd} 11.98n {vdd} 12.02n 0 12.48n 0 12.52n {vdd} 12.98n {vdd} 13.02n 0 13.48n 0
+ 13.52n {vdd} 13.98n {vdd} 14.02n 0 14.48n 0 14.52n {vdd} 14.98n {vdd} 15.02n 0 15.48n 0
+ 15.52n {vdd} 15.98n {vdd} 16.02n 0 16.48n 0 16.52n {vdd} 16.98n {vdd} 17.02n 0 17.48n 0
+ 17.52n {vdd} 17.98n {vdd} 18.02n 0 18.48n 0 18.52n {vdd} 18.98n {vdd} 19.02n 0 19.48n 0
+ 19.52n {vdd} 19.98n {vdd} 20.02n 0 20.48n 0 20.52n {vdd} 20.98n {vdd} 21.02n 0 21.48n 0
+ 21.52n {vdd} 21.98n {vdd} 22.02n 0 22.48n 0 22.52n {vdd} 22.98n {vdd} 23.02n 0 23.48n 0
+ 23.52n {vdd} 23.98n {vdd} 24.02n 0 24.48n 0 24.52n {vdd} 24.98n {vdd} 25.02n 0 25.48n 0
+ 25.52n {vdd} 25.98n {vdd} 26.02n 0 26.48n 0 26.52n {vdd} 26.98n {vdd} 27.02n 0 27.48n 0
+ 27.52n {vdd} 27.98n {vdd} 28.02n 0 28.48n 0 28.52n {vdd} 28.98n {vdd} 29.02n 0 29.48n 0
+ 29.52n {vdd} 29.98n {vdd} 30.02n 0 30.48n 0 30.52n {vdd}
+ )
Rclkb clkbs clkb 50

* reset released at 2 ns in the static preamble
Vrst rsts 0 PWL(0 {vdd} 1.98n {vdd} 2.02n 0)
Rrst rsts rst 50

* sampler outputs, PRBS7 from the all-ones seed, 200 ps after their edges
Vdr drs 0 PWL(
+ 0n 0 4.18n 0 4.22n {vdd} 8.18n {vdd} 8.22n 0 14.18n 0 14.22n {vdd} 15.18n {vdd}
+ 15.22n 0 20.18n 0 20.22n {vdd} 22.18n {vdd} 22.22n 0 26.18n 0 26.22n {vdd} 27.18n {vdd}
+ 27.22n 0 28.18n 0 28.22n {vdd} 29.18n {vdd} 29.22n 0
+ )
Rdr drs dr 50
Vdf dfs 0 PWL(
+ 0n 0 4.68n 0 4.72n {vdd} 7.68n {vdd} 7.72n 0 10.68n 0 10.72n {vdd} 11.68n {vdd}
+ 11.72n 0 13.68n 0 13.72n {vdd} 14.68n {vdd} 14.72n 0 16.68n 0 16.72n {vdd} 18.68n {vdd}
+ 18.72n 0 19.68n 0 19.72n {vdd} 21.68n {vdd} 21.72n 0 22.68n 0 22.72n {vdd} 23.68n {vdd}
+ 23.72n 0 24.68n 0 24.72n {vdd} 26.68n {vdd} 26.72n 0 27.68n 0 27.72n {vdd}
+ )
Rdf dfs df 50

Xdeser dr df clk clkb rst q0 q1 q2 q3 q4 q5 q6 q7 rclk vdd 0 heiss_deser8

* flip-flop inputs and the rclk tree
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Crclk rclk 0 20f

.control
set num_threads=1
tran 10p 33n
let vth = vddv / 2
let nwords = 6

* expected bits, q0 of word 1 is dr of the first clk rising edge after reset
compose pattern values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1

* find rclk rising edges, the first one carries no word
let redge = vector(nwords + 1)
let failed = 0
let n = 0
while n le nwords
  let tr = -1
  let count = n + 1
  meas tran tr when v(rclk)=$&vth rise=$&count > /dev/null
  if tr lt 0
    let failed = failed + 1
  end
  let redge[n] = tr
  let n = n + 1
end

* compare each word
let errors = 0
let bits = 0
let word = 1
while word le nwords
  let at = redge[word]
  let i = 0
  foreach out q0 q1 q2 q3 q4 q5 q6 q7
    let level = -1
    meas tran level find v($out) at=$&at > /dev/null
    if level lt 0
      let failed = failed + 1
    end
    let expected = pattern[8 * (word - 1) + i]
    let got = level gt vth
    if got ne expected
      let errors = errors + 1
    end
    let bits = bits + 1
    let i = i + 1
  end
  let word = word + 1
end

* scan every q crossing against the compared rclk edges
let setup = 1
let hold = 1
let crossings = 0
foreach out q0 q1 q2 q3 q4 q5 q6 q7
  let last = -1
  meas tran last when v($out)=$&vth cross=last > /dev/null
  let c = 1
  let tc = -1
  while tc lt last
    let tc = last + 1
    meas tran tc when v($out)=$&vth cross=$&c > /dev/null
    if tc gt last
      let failed = failed + 1
    end
    let crossings = crossings + 1
    let n = 1
    while n le nwords
      let r = redge[n]
      let rprev = redge[n - 1]
      if tc lt r
        if tc gt rprev
          if r - tc lt setup
            let setup = r - tc
          end
        end
      else
        if tc - r lt hold
          let hold = tc - r
        end
      end
      let n = n + 1
    end
    let c = c + 1
  end
end
if crossings lt 8
  let failed = failed + 1
end

* supply current over the compared words
let from = redge[1]
let to = redge[nwords]
let iavg = 1
meas tran iavg avg i(Vvdd) from=$&from to=$&to > /dev/null
if iavg gt 0
  let failed = failed + 1
end

* report
if failed gt 0
  echo measurement failed
  let errors = bits + 1
end
let q_setup_ps = setup * 1e12
let q_hold_ps = hold * 1e12
let ivdd_ma = -iavg * 1e3
echo "errors = $&errors"
echo "bits = $&bits"
echo "q_setup_ps = $&q_setup_ps"
echo "q_hold_ps = $&q_hold_ps"
echo "ivdd_ma = $&ivdd_ma"
.endc

.end
