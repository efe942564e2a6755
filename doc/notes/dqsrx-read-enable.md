# Strobe receiver: read enable and matched pair

`heiss_dqsrx` now has a read enable `en`. The first stage after each comparator is a NAND of the comparator output and `en` in place of the inverter, with the same 20 kohm feedback resistor from its output to its input. While `en` is low the NAND holds `io` and `iq` high, so `out` and `outb` are both held low whatever the pair sees, and the delay line and the read clock buffer behind `out` stay static while the strobe is written. With the gate in place the built-in offset is no longer needed, so the input pair is matched (both 20 um).

| Port | Direction | Function |
|---|---|---|
| `dqs_t`, `dqs_c` | in | strobe pair from the pads |
| `en` | in | read enable, raised in the static preamble |
| `out` | out | strobe to the delay line, low while `en` is low |
| `outb` | out | complement, low while `en` is low |
| `vdd`, `vss` | supply | core supply |

The amplifier is not powered down, and no power-down was simulated. Its three tails share one gate line with the bias diode (about 0.4 pF of gate by estimate from the device areas), and a power-down that pulls that line to `vdd` would have to let the 33 uA bias branch bring it back within 2 ns after `en` rises, which it cannot. The receiver therefore draws 0.36 to 0.63 mA while disabled (`ivdd_disabled_ma` below).

## Failure met on the way

The enable NMOS sits in series with the gate's input NMOS, so its width moves the gate's trip point and with it the level at which the feedback resistor holds the comparator output. With a 2 um enable device under the 1 um input device, the rising output edge came late at slow and the duty error was 11.1 ps at slow (0.1 ps at typical, -0.6 ps at fast). With a 1.5 um input device over a 3 um enable device the comparator balanced away from the trip point and left -6.9 mV of offset and -15.3 ps of duty error at typical. A 4 um enable device under the 1 um input device gives -2.8, 6.6 and -2.7 ps at typical, slow and fast. All of these are from `bench/dqsrx.sp` as scratch decks.

## Figures

Figures from `bench/dqsrx.sp`, run as scratch decks with the corner headers (the bench is not yet listed in `signoff/heiss.toml`). The enable rises at 2.75 ns, and the delay and duty error are measured on the strobe cycles that start about 1.3 and 2.3 ns later. `disabled_out_v` is the higher of `out` and `outb` with the pair undriven and `en` low, and `disabled_pulse_v` is the highest `out` while the strobe toggles with `en` low. `undriven_out_v` is `out` with the pair undriven and `en` high, which is now near the trip point because the pair is matched.

| Figure | typical | slow | fast | slow_cold | fast_hot_low |
|---|---|---|---|---|---|
| offset_mv | 0.0 | 1.0 | 1.9 | -4.4 | 13.2 |
| disabled_out_v | 0.0000 | 0.0001 | 0.0000 | 0.0000 | 0.0010 |
| disabled_pulse_v | 0.001 | 0.001 | 0.001 | 0.001 | 0.016 |
| undriven_out_v | 0.90 | 0.72 | 0.80 | 1.26 | 0.33 |
| delay_ps | 180 | 232 | 136 | 257 | 170 |
| duty_error_ps | -2.8 | 6.6 | -2.7 | -24.0 | 16.5 |
| duty_error_nulled_ps | -2.8 | 5.3 | -4.2 | -15.8 | 3.2 |
| ivdd_ma | 0.60 | 0.56 | 0.70 | 0.41 | 0.76 |
| ivdd_disabled_ma | 0.54 | 0.50 | 0.63 | 0.36 | 0.63 |
| cm_low_ok | 1 | 1 | 1 | 1 | 1 |
| cm_high_ok | 1 | 1 | 1 | 1 | 1 |

The duty error at typical, slow and fast is smaller than before the change, which gave 7.0, 18.7 and 5.2 ps with the built-in offset (see "Strobe receiver redesign around the inverter trip point").

## Misses at the crossed corners

The crossed corners miss the 10 ps duty budget, which is judged later through the channel. The offset is the gap between the comparator's balance point and the trip point of the gate, and it moves with temperature and supply. The same bench on the previous receiver (with the 12% offset, scratch decks of `bench/dqsrx.sp` as it was) gave these figures:

| Figure | slow_cold, previous | slow_cold, now | fast_hot_low, previous | fast_hot_low, now |
|---|---|---|---|---|
| offset_mv | 4.5 | -4.4 | 24.6 | 13.2 |
| duty_error_ps | -10.3 | -24.0 | 25.8 | 16.5 |
| duty_error_nulled_ps | -18.3 | -15.8 | 1.5 | 3.2 |

At slow_cold the receiver's own duty error (-15.8 ps with the offset nulled) is the larger part, and the previous design's offset happened to cancel part of it. Closing the budget at every corner needs a crossing that does not depend on a single-ended trip point, for example a differential second stage, which is part of the later channel work.
