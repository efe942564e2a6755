# Predriver tap 5 did not settle within one UI

The first predriver had one delay node per tap, driven by one inverter and loaded with k units. To give tap 5 about 200 ps more delay than tap 0, that node needed a time constant of about 300 ps, so it was still short of the rail when the next bit arrived. On an isolated bit the tap 5 crossing came 28 ps early, and the tap 0 to tap 5 sequence shrank from 203 ps to 181 ps (transient of `bench/predrv.sp` at typical, stagger code 0 of the first 2-bit bank).

The delay was then split over two equal inverter stages per tap, each node carrying k units of half the size, at the same total unit capacitance and energy. Each node settled well inside a UI, and the sequence on an isolated bit differed from that after a long run by 1 to 3 ps in the same bench at typical.

Every tap still has two loaded stages with k units on each node, but the stages (2.2/5.2 and 2.3/4.8 um) and the units are those of the decoded 3-bit bank (see "Predriver stagger bank too narrow for the corners"). On the present predriver the isolated-bit sequence differs from the settled one by up to 15.6 ps over codes 0 to 4, whose sequences stay within 300 ps (`pattern_spread_ps`, `signoff sim signoff/heiss.toml predrv --corner typical`). That is well above the 1 to 3 ps of the first split, and its cause has not been isolated.
