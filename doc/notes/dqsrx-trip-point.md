# Strobe receiver redesign around the inverter trip point

The second cut of `heiss_dqsrx` has one resistor-loaded PMOS stage followed by two matched comparators with NMOS mirror loads, one with its inputs swapped for `outb`. The input pair (W = 20 and 22.4 um, L = 0.15 um) has its body on its own source and takes about 165 uA from a tail mirrored 5:1 from a resistor-set diode. Its poly loads of about 3 kohm hold the drains near 0.25 V, so the pair stays saturated from 0 V to 0.24 V input common mode. The bias resistor and the loads are the same poly, so the drain level follows the supply and not the sheet resistance. The 12 % wider `dqs_t` device gives the built-in offset. Each comparator output is held at the trip point of its first inverter by a 20 kohm feedback resistor, and a second inverter drives the pin load.

## Failures met on the way

A second identical resistor stage, as first planned, raised the gain but cost about 40 ps at typical, which put the slow corner near 300 ps. It was removed. The offset still holds between 11 and 13 mV at every corner.

With plain inverters after the mirror comparators, the comparator output balanced near 0.65 V, swung from 0 to about 1.3 V and was sensed at about 0.9 V. The mirror also turned on slowly after full steering. Together these made the rising crossing 40 ps later than the falling one at typical with the offset cancelled (scratch transient, typical). The feedback resistor fixes the DC level of the comparator output at the trip point of its own inverter, so the rising and falling crossings agree to within 5 ps at every corner.

## Figures

Figures from `bench/dqsrx.sp`, run with the corner headers. `duty_error_nulled_ps` is the same transient with the measured offset cancelled at the source, which leaves the receiver's own duty error.

| Figure | typical | slow | fast |
|---|---|---|---|
| offset_mv | 11.4 | 12.8 | 13.1 |
| undriven_out_v | 0.086 | 0.074 | 0.13 |
| delay_ps | 177 | 228 | 133 |
| duty_error_ps | 7.0 | 18.7 | 5.2 |
| duty_error_nulled_ps | -4.8 | 2.0 | -5.2 |
| ivdd_ma | 0.60 | 0.56 | 0.70 |
| cm_low_ok, cm_high_ok | 1, 1 | 1, 1 | 1, 1 |

The input capacitance is 13.5 fF per pin at 1 GHz (scratch AC run at typical, 0.1 V common mode).

## Open items

The offset moves the crossings by more than its share at the input edge. At slow, 12.8 mV is 6.4 ps at the 2 mV/ps input edge, but it accounts for 16.7 ps of the 18.7 ps duty error, because the slower stage outputs cross zero at a lower slope. You should budget the offset part separately from the receiver's own 2 to 5 ps.

The output does not reach the rails when the pair is undriven. The first inverter sits inside the feedback loop, so its output swings only about 1 V, and the second inverter leaves `out` 0.07 to 0.13 V above VSS. That level still reads low at the delay line. Two more inverters would bring `out` to the rail but added about 50 ps at typical in a scratch run, which the slow corner cannot afford.
