# Delay bench: lost edges read as a sentinel

`bench/delay.sp` used to stop each code's transient just past the previous code's delay plus 40 ps, to save run time. A code whose delay jumps by more than that lost its second rising edge, the measure failed, and the deck then printed fixed failing figures (-1000 ps for `min_step_ps`). The planted fault `tests/faults/dly_coarse_bit_order.patch` failed the monotonic row only through that sentinel. Any fault that kills the measurement would have failed the row the same way, and the printed figure said nothing about the line.

## Fixed stop time

Every code now runs to the same stop time of 4.2 ns, whatever the delay of the code before it. The second rising edge of code 63 leaves the line at about 3.71 ns at the slow corner (2608 ps after the input's crossing at 1.10 ns), and at slow_cold (2610 ps) about as late, which leaves about 0.5 ns of margin.

Every measure is preset in the new plot before it runs, because a failed `meas` leaves the vector as it was, and each one is checked afterwards: both delays found, the output rising and then falling, the first pulse within 50 ps of 500 ps, the first and second rising delays within 100 ps of each other (so a swallowed pulse cannot shift the edge count), and the swing above 95% and below 5% of VDD. The deck prints `failed_measures` and, only when it is 0, the range and step figures, so a lost edge shows as a missing figure and never as a number. It also names the two codes of the smallest step. A scratch copy at the slow corner with the stop cut to 3.0 ns (codes 61 to 63) printed `failed_measures = 21` and no step figures.

## Fault run

With the fault patched into a copy of the project, `signoff sim signoff/heiss.toml delay --corner typical` measured all 64 codes and printed `min_step_ps = -476.41`, the step from code 31 (1564.8 ps) to code 32 (1088.4 ps). The reversed coarse bits make code 31 switch 55 units and code 32 only 8. The -228 ps step seen in the design review is the one from code 15 (1316.8 ps) to code 16 (1088.4 ps), and code 47 to 48 steps down by the same amount. The same run printed `max_step_ps = 267.97` (code 55 to 56, where the coarse units jump up by 25).

## Clean runs

| Corner | range_ps | max_step_ps | min_step_ps | duty_error_ps | failed_measures |
|---|---|---|---|---|---|
| typical | 968.78 | 20.36 | 11.58 | 5.44 | 0 |
| slow | 1477.5 | 25.26 | 21.17 | 5.34 | 0 |
| fast | 612.38 | 15.88 | 7.54 | 3.49 | 0 |

These are `signoff sim signoff/heiss.toml delay --corner NAME` runs of the deck in this state, in `/work/main`. They agree with the earlier deck's figures to 0.3 ps, since no code lost an edge there.

The fixed stop costs run time at the fast corner, where the old stop was shortest. A scratch copy of the deck at fast took 124 CPU seconds in one ngspice thread, against 97 s for the earlier deck and the two-minute aim for block benches. A stop of 3.9 ns would still clear the slowest edge by about 0.2 ns if the time is needed.

Note that the configuration's comment on the `delay` bench still says that the deck prints failing figures, which it no longer does.
