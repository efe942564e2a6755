# Strobe receiver offset and duty error through the channel

The receiver keeps its structure (one resistor-loaded PMOS pair, two mirror comparators with the gated feedback stage, one for `out` and one for `outb`). Four sizes changed, in both comparator copies where they apply:

| Device | Before | Now | Reason |
|---|---|---|---|
| `XP1T`, `XP1C` | W = 20, nf = 4 | W = 40, nf = 8 | pair mismatch and gm |
| `XR1A`, `XR1B` | l = 5.4 (3 kohm) | l = 8.1 (4.5 kohm) | first-stage gain 2.2 to 3.1, drains near 0.4 V |
| `XNDO`, `XNOO` | W = 2, L = 0.15 | W = 4, L = 0.5 | mirror mismatch, the largest part of the offset |
| `XI2PO`, `XI2NO` | W = 4 / 2 | W = 5.5 / 1.5 | output trip above vdd/2, which moves the rising edge ahead |

The ports are unchanged. The delay grows by 36 to 69 ps (see below), so the lane's strobe path re-centres on a different delay code and its word phase k can change.

## How the figures are made

`bench/dqsrx_channel.py` is a command bench. It drives the DRAM model's strobe pair from 0 to VDDQ with 80 ps edges through 50 ohm, through `heiss_channel` on each side, into `heiss_pad` with a 50 ohm resistor to VSS that stands for the trained pull-down. The receiver drives the delay line at code 0. The read enable rises in the static preamble, and the strobe then toggles for eight 1 GHz cycles. The first two cycles are left out while the channel's tail settles. Each of the other six cycles gives a rising and a falling delay from the differential pad crossing to `out` at vdd/2, and `duty_error_ps` is the largest (rise - fall) / 2 of the six, with its sign. A second transient moves the true source up and the complement down by 15 mV, which puts a 15 mV differential offset on the pads, and `duty_error_offset_ps` is measured against the signal's own crossings. The drivers' drain capacitance on the pads is not in the bench.

The offset is `offset_mv` of `bench/dqsrx.sp`, a slow DC sweep at 0.1 V common mode, over ten mismatch samples at typical.

## Figures

From `bench/dqsrx_channel.py`, run as a scratch command bench with the corner headers (it is not listed in `signoff/heiss.toml` yet):

| Figure | typical | slow | fast |
|---|---|---|---|
| duty_error_ps (worst of six cycles) | -3.11 | 7.28 | -6.99 |
| duty_error_mean_ps | -1.81 | 3.90 | -6.29 |
| rise_delay_ps | 225.7 | 300.0 | 161.3 |
| fall_delay_ps | 229.3 | 292.2 | 173.9 |
| delay_ps | 227.5 | 296.1 | 167.6 |
| duty_error_offset_ps (15 mV on the pads) | -17.5 | -15.7 | -19.2 |
| pad_swing_mv (differential, peak to peak) | 358 | 340 | 376 |
| pad_slope_mv_per_ps (at the crossing) | 1.32 | 1.25 | 1.39 |
| ivdd_ma | 0.607 | 0.560 | 0.699 |

The offset from `signoff sim signoff/heiss.toml dqsrx --corner typical --samples 10` spans -5.3 to 7.8 mV with a standard deviation of 3.78 mV, so 11.3 mV at 3 sigma.

The channel bench over ten mismatch samples at typical (scratch headers with the mismatch switch on, seeds 1 to 10) gives a worst duty error per edge between -7.7 and 7.7 ps, with every sample within 10 ps. Its samples are not the same dice as the offset run's, because the pads and the delay line draw their own mismatch from the same seed.

The plain deck `bench/dqsrx.sp` gives these figures with the new sizes (scratch decks with the corner headers):

| Figure | typical | slow | fast |
|---|---|---|---|
| offset_mv | -1.82 | -1.71 | -2.20 |
| delay_ps | 228 | 299 | 168 |
| duty_error_ps | -11.0 | -6.4 | -12.2 |
| duty_error_nulled_ps | -8.5 | -3.3 | -9.9 |
| undriven_out_v | 1.20 | 1.19 | 1.19 |
| ivdd_ma | 0.606 | 0.564 | 0.697 |
| ivdd_disabled_ma | 0.541 | 0.492 | 0.629 |
| cm_low_ok, cm_high_ok | 1, 1 | 1, 1 | 1, 1 |

Note that the plain deck's pads swing only 80 mV differentially, against about 350 mV from the DRAM model, so its edges cross the receiver's linear range more slowly and its duty error reads 5 to 14 ps more negative than through the channel. The output trip was set for the channel's edges, which are what the read sees.

## Failures met on the way

Before the change, the channel bench gave a duty error of -1.26, 12.48 and -2.69 ps at typical, slow and fast, and the offset over ten mismatch samples at typical (scratch headers with the mismatch switch on, seeds 1 to 10) had a standard deviation of 12.5 mV, 37.5 mV at 3 sigma. To find the devices behind the offset, the scratch runs removed every MOS device's mismatch except one group's, by setting `mult=1e6`, which in these models scales only mismatch. With no MOS mismatch, the resistors left a standard deviation of 2.3 mV. With one group's mismatch added to the resistors', it read 4.5 mV for the input pair, 2.3 mV for the tails, 3.9 mV for the comparator pair, 9.9 mV for the NMOS mirror and 3.3 mV for the gate.

Three attempts failed before the sizes above:
- The pair at W = 40, the mirror at W = 4 and L = 0.3, and the comparator pair at W = 8 gave 12.9 mV at 3 sigma, but the larger comparator gates and the slower mirror put the duty error at 14.2, 33.1 and 5.0 ps at typical, slow and fast, with the rising edge late.
- The sizes of the table without the output trip change gave 11.3 mV at 3 sigma, and 8.6 and 19.1 ps at typical and slow.
- Weak cross-coupled inverters between `out` and `outb`, gated by `en`, were meant to average each edge with the opposite comparator's edge. They loaded both outputs, added about 50 ps at slow and moved the duty error to 11.8 and 16.6 ps at typical and slow, so they were removed.

The fix keeps the slow mirror and moves the output inverter's trip above vdd/2. Because `io` swings about 1 V around its own trip with a slow edge, a higher trip shifts the rising output edge ahead and the falling one back, and it barely moves the DC offset.

## Open items

The offset is within its 15 mV budget, but a 15 mV offset alone moves each edge by 16 to 19 ps through the channel, because the pads' differential slope at the crossing is only 1.25 to 1.39 mV/ps. An ideal receiver with the same offset would give 11 to 12 ps. You should therefore read the 10 ps per edge as the receiver's own error at nominal matching. A die at 3 sigma exceeds the read budget's 10 ps per edge by 6 to 9 ps.

The crossed corners were not run with the new sizes, and the lane was not rerun.
