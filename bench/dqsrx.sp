* heiss_dqsrx testbench

* supplies, the load inverter on its own rail
Vdd vdd 0 {vdd}
Vload vddl 0 {vdd}

* strobe at the sources, twice the pin levels because of the 50 ohm terminations
Vcommon common 0 dc 0.2
Vdiff diff 0 dc -0.08 pulse(-0.08 0.08 2n 80p 80p 420p 1n)
Et srct common diff 0 1
Ec srcc common diff 0 -1
Rsrct srct dqs_t 50
Rsrcc srcc dqs_c 50
Rtermt dqs_t 0 50
Rtermc dqs_c 0 50

* read enable, low through the first strobe cycle and raised while dqs_t is low
Ven sen 0 dc 0 pwl(0 0 2.7n 0 2.8n {vdd})
Ren sen en 100

Xdut dqs_t dqs_c en out outb vdd 0 heiss_dqsrx

* delay line input and wire
XNL load out 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL load out vddl vddl sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire out 0 5f

.control
set num_threads=1
let half = @vdd[dc] / 2

* undriven pair, disabled and enabled
alter vcommon dc = 0
alter vdiff dc = 0
op
let disabled = max(v(out), v(outb))
set disabled = "$&disabled"
let enable = @vdd[dc]
alter ven dc = $&enable
op
let undriven = v(out)
set undriven = "$&undriven"

* offset, slow sweep at 0.1 V common mode, enabled
* A sweep that never trips reports 1000 mV.
alter vcommon dc = 0.2
dc vdiff -0.06 0.06 0.0002
set offset = 1000
meas dc trip when v(out)=half cross=1
set tripvalue = 1
if trip gt -1
  let offsetmv = trip * 1000
  set offset = "$&offsetmv"
  set tripvalue = "$&trip"
end

* strobe at 0.1 V common mode, en raised at 2.75 ns, cycles 3 and 4 measured
* They start 1.3 and 2.3 ns after en rises. A missing edge reports 1000 ps.
tran 1p 7n
let vin = v(dqs_t) - v(dqs_c)
let rise1 = 1
let rise2 = 1
let fall1 = 1
let fall2 = 1
let blocked = 1000
meas tran rise1 trig vin val=0 rise=1 td=3.9n targ v(out) val=half rise=1 td=3.9n
meas tran rise2 trig vin val=0 rise=1 td=4.9n targ v(out) val=half rise=1 td=4.9n
meas tran fall1 trig vin val=0 fall=1 td=4.4n targ v(out) val=half fall=1 td=4.4n
meas tran fall2 trig vin val=0 fall=1 td=5.4n targ v(out) val=half fall=1 td=5.4n
meas tran blocked max v(out) from=0.5n to=3n
set blocked = "$&blocked"
meas tran current avg i(vdd) from=4n to=6n
let idle = 0
meas tran idle avg i(vdd) from=1n to=2.5n
let idlema = -idle * 1000
set idlema = "$&idlema"
let risedelay = (rise1 + rise2) / 2
let falldelay = (fall1 + fall2) / 2
let delay = (risedelay + falldelay) / 2 * 1e12
let dutyerror = (risedelay - falldelay) / 2 * 1e12
if risedelay gt 0.5e-9
  let delay = 1000
  let dutyerror = 1000
end
if falldelay gt 0.5e-9
  let delay = 1000
  let dutyerror = 1000
end
set delay = "$&delay"
set dutyerror = "$&dutyerror"
let ivdd = -current * 1000
set ivdd = "$&ivdd"

* common mode at 0.03 V and 0.2 V, out sampled late in each half cycle
set corner = low
foreach level 0.06 0.4
  alter vcommon dc = $level
  tran 1p 7n
  meas tran high1 find v(out) at=4.45n
  meas tran low1 find v(out) at=4.95n
  meas tran high2 find v(out) at=5.45n
  meas tran low2 find v(out) at=5.95n
  let ok = 0
  if high1 gt half
    if high2 gt half
      if low1 lt half
        if low2 lt half
          let ok = 1
        end
      end
    end
  end
  set cm_$corner = "$&ok"
  set corner = high
end

* strobe at 0.1 V common mode with the offset cancelled at the source
* Cancel the measured offset at the source to leave the receiver's own duty error. A missing edge or a failed offset sweep reports 1000 ps.
set nulled = 1000
if $tripvalue lt 1
  alter vcommon dc = 0.2
  let low = $tripvalue - 0.08
  let high = $tripvalue + 0.08
  alter @vdiff[pulse] = [ $&low $&high 2n 80p 80p 420p 1n ]
  tran 1p 7n
  let vin = v(dqs_t) - v(dqs_c)
  let rise3 = 1
  let rise4 = 1
  let fall3 = 1
  let fall4 = 1
  meas tran rise3 trig vin val=$tripvalue rise=1 td=3.9n targ v(out) val=half rise=1 td=3.9n
  meas tran rise4 trig vin val=$tripvalue rise=1 td=4.9n targ v(out) val=half rise=1 td=4.9n
  meas tran fall3 trig vin val=$tripvalue fall=1 td=4.4n targ v(out) val=half fall=1 td=4.4n
  meas tran fall4 trig vin val=$tripvalue fall=1 td=5.4n targ v(out) val=half fall=1 td=5.4n
  let risenulled = (rise3 + rise4) / 2
  let fallnulled = (fall3 + fall4) / 2
  if risenulled lt 0.5e-9
    if fallnulled lt 0.5e-9
      let nulledps = (risenulled - fallnulled) / 2 * 1e12
      set nulled = "$&nulledps"
    end
  end
end

* report
echo "offset_mv = $offset"
echo "disabled_out_v = $disabled"
echo "disabled_pulse_v = $blocked"
echo "undriven_out_v = $undriven"
echo "delay_ps = $delay"
echo "duty_error_ps = $dutyerror"
echo "duty_error_nulled_ps = $nulled"
echo "ivdd_ma = $ivdd"
echo "ivdd_disabled_ma = $idlema"
echo "cm_low_ok = $cm_low"
echo "cm_high_ok = $cm_high"
.endc
.end
