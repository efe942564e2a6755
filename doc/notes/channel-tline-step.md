# Channel: T line cuts the time step at its default rel

## Cause

The trace's pure delay (185 ps) is carried by a lossless T line behind the loss ladder. With the line's default `rel=1`, ngspice places a breakpoint whenever the slope of a wave that the line carries changes, so every edge that arrives at the line is stepped through at a fraction of a picosecond. A 300 ns PRBS7 transient of the channel alone (2 V behind 50 ohm, 20 ps edges, far end 50 ohm with 1 pF, no maximum step below 2 ns) took 39273 time points, 17539 of them shorter than 1 ps, with a median step of 1.4 ps.

## Fix

`T1` in `bench/heiss_channel.sp` carries `rel=10`. The same transient then takes 10926 points with a median step of 9.1 ps. Its 402 steps under 1 ps sit at the source's own edges. At a fixed 1 ps step the line no longer matters, and the channel alone runs 300 ns in about 17 s, against 2.3 s for the same deck with a 1 ohm resistor in place of the channel.
