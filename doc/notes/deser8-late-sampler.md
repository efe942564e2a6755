# deser8 lost bits behind a late sampler

The samplers' outputs change well after their strobe edge. A scratch deck that clocks `heiss_sampler` at 1 GHz through 50 ohm, with the pin stepping 80 mV either side of Vref and 5 fF on each output, gave these clock-to-q delays (mid-rail of the clock to mid-rail of `q`):

| Corner | Rising `q` | Falling `q` | `q` edge, 10-90 |
|---|---|---|---|
| typical | 230 ps | 275 ps | 44 to 55 ps |
| slow | 290 ps | 354 ps | 69 to 83 ps |
| fast | 185 ps | 218 ps | 31 to 41 ps |

Smaller overdrive lengthens them (the sampler bench gives 298 ps at 20 mV at typical), so the deserialiser must take `dr` and `df` from about 0.2 to 0.5 ns after their edge.

## Failures

The first cut with the word phase retimed `dr` on `clk` falling, as the block always had, and chose the pair order with a gate selector. Scratch copies of `bench/deser8.sp` with the sampler outputs moved later failed at the slow corner:

| Sampler delay | Design | Corner | `burst_errors` of 80 |
|---|---|---|---|
| 400 ps | `dr` latch closing on `clk` falling, gate selector | slow | 6 |
| 500 ps | delayed input latches, gate selector | slow | 9 |
| 500 ps | delayed input latches, gate selector | typical | 3 |

At 400 ps the input latches (`dr` closing on `clk` falling, the first `df` delay latch on `clk` rising) closed only some 150 ps after their input changed, and errors appeared at every k but 4. At 500 ps the errors were all `df` bits of even k, where `df` goes straight to the pair latches. The gate selector added 220 ps at the slow corner, so `po` changed only 110 ps before `pb` rose to take it.

## Fix

The five latches that take `dr` and `df` run on a copy of the strobe delayed by four inverters, and close about 0.23 ns after the strobe edge at the slow corner. The selector is a pair of static transmission gates, which add some 20 ps. When `df` is selected, the sampler drives about 10 fF by estimate (four latch inputs, the selector and 3 fF of wire) instead of 1.6 fF.

## Range

Scratch copies of `bench/deser8.sp` with the sampler delay changed, after the fix:

| Sampler delay | typical | slow | fast |
|---|---|---|---|
| 40 ps | 0 errors | 0 errors | 0 errors |
| 300 ps (bench) | 0 errors | 0 errors | 0 errors |
| 400 ps | not run | not run | 0 errors |
| 500 ps | 0 errors | 0 errors | not run |
| 600 ps | not run | 21 errors | not run |

The block therefore takes a sampler delay from 40 ps to at least 500 ps at every one of the three corners, and fails between 500 and 600 ps at the slow corner. The slow sampler's delay at a few millivolts of overdrive has not been measured, and is the first thing to check if read errors appear at the slow corner.
