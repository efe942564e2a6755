* Supply network impedance and byte rail noise

* bench supplies and package leads, 0.5 nH and 0.1 ohm each
VBQ benchq 0 {vddq}
VBD benchd 0 {vdd}
LQ benchq leadq 0.5n
RQ leadq vddq 0.1
LD benchd leadd 0.5n
RD leadd vdd 0.1
LS 0 leads 0.5n
RS leads vss 0.1

XDECAP vddq vdd vss heiss_decap

* slice rail capacitance estimate
* driver junctions and rail grid on VDDQ, logic gates, junctions and wells on VDD
CSQ vddq vss 0.5p
CSD vdd vss 1p

* impedance probe, idle in the transient
IPROBE vddq vss dc 0 ac 1

* byte pin current to bench ground, 5.25 mA a pin
* bursts of +4 then -6 pins in consecutive UIs, restored by +2 pins after uneven gaps
IPINS vddq 0 pwl(
+ 0n 26.25m  2.5n 26.25m  2.72n 47.25m  3n 47.25m
+ 3.22n 15.75m  5n 15.75m  5.22n 26.25m  5.5n 26.25m
+ 5.72n 47.25m  6n 47.25m  6.22n 15.75m  7n 15.75m
+ 7.22n 26.25m  8n 26.25m  8.22n 47.25m  8.5n 47.25m
+ 8.72n 15.75m  12n 15.75m  12.22n 26.25m  12.5n 26.25m
+ 12.72n 47.25m  13n 47.25m  13.22n 15.75m  14.5n 15.75m
+ 14.72n 26.25m  16n 26.25m  16.22n 47.25m  16.5n 47.25m
+ 16.72n 15.75m  19n 15.75m  19.22n 26.25m  20n 26.25m
+ 20.22n 47.25m  20.5n 47.25m  20.72n 15.75m  21.5n 15.75m
+ 21.72n 26.25m  22.5n 26.25m  22.72n 47.25m  23n 47.25m
+ 23.22n 15.75m  26n 15.75m  26.22n 26.25m  27.5n 26.25m
+ 27.72n 47.25m  28n 47.25m  28.22n 15.75m  30n 15.75m
+ 30.22n 26.25m )

.control
set num_threads=1

* impedance between die VDDQ and die VSS
ac dec 200 10meg 5g
let z = abs(v(vddq)-v(vss))
let z_max = vecmax(z)
let at_peak = z ge z_max
let f_at_peak = vecmax(at_peak*real(frequency))/1e6
echo "z_peak_ohm = $&z_max"
echo "f_peak_mhz = $&f_at_peak"
ac lin 1 1g 1g
let z_at_1g = abs(v(vddq)-v(vss))
echo "z_1ghz_ohm = $&z_at_1g"

* rail noise under the byte pattern, from 1 ns
tran 2p 31n 1n
let vddq_pp = (vecmax(v(vddq))-vecmin(v(vddq)))*1000
let vss_pp = (vecmax(v(vss))-vecmin(v(vss)))*1000
echo "vddq_pp_mv = $&vddq_pp"
echo "vss_pp_mv = $&vss_pp"
.endc
.end
