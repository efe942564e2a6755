# Strobe receiver too slow, offset turns into duty error

The current `heiss_dqsrx` is a PMOS-input pair (low-threshold, L = 0.35 um) into NMOS diode loads with a cross pair, mirrored 1:1 into two single-ended branches, each followed by two inverters. The input pair is 20 % wider on the `dqs_t` side. It does not meet its targets. Figures from `bench/dqsrx.sp`:

| Figure | typical | slow | fast |
|---|---|---|---|
| offset_mv | 13.1 | 18.5 | 1.5 |
| undriven_out_v | 0.06 | 0.005 | 1.85 (reads high) |
| delay_ps | 374 | 1000 (edges missed) | 241 |
| duty_error_ps | 45.5 | 1000 (edges missed) | 9.0 |
| ivdd_ma | 0.62 | 0.54 | 0.81 |
| cm_low_ok, cm_high_ok | 0, 1 | 0, 0 | 1, 1 |

The input capacitance is 73 fF per pin at 1 GHz (scratch AC run at typical, 0.1 V common mode).

## Cause

With the gates at 0.1 V, the sources of the low-threshold pair sit near 0.85 V, while the NMOS diode loads hold the drains at 0.6 to 0.8 V. The pair therefore works in or near triode, which cuts its transconductance and gives a stage gain of about 0.3. The signal current into the single-ended nodes is then about +-30 uA into 25 fF, so the output nodes slew at about 2 V/ns. That sets the 374 ps delay at typical. At slow the output nodes no longer reach the inverter trip point within a half period.

The slow nodes also turn offset into duty error. Across the sweeps at typical, the duty error moved by about 2.5 ps per mV of offset, with about 9 ps remaining at zero offset. At a 2 mV/ps input edge the minimum would be 0.5 ps per mV.

The offset is set by the pair asymmetry together with a systematic part. That systematic part is the gap between the balanced level of the mirror output (`vdd` minus the PMOS diode voltage) and the trip point of the first inverter. This gap changes with the corner, so the offset moves from 18.5 mV at slow to 1.5 mV at fast, and at fast the undriven pair reads high.

## Fix

This is open. The next cut must keep the input pair in saturation and remove the inverter trip point from the offset:
- Bias the NMOS loads at a lower gate voltage, or raise the pair source with a pair whose body is at `vdd`, so that the pair drain sits at least 0.3 V below its source at 0 V common mode.
- Give the second stage a differential output, so that the crossing does not depend on an inverter trip point.
- Raise the transconductance into the output nodes by about four times, or cut their capacitance by the same factor, to reach 150 to 200 ps and 0.5 ps/mV.
