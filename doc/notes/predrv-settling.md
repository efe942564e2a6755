# Predriver tap 5 did not settle within one UI

The first predriver had one delay node per tap, driven by one inverter and loaded with k units. To give tap 5 about 200 ps more delay than tap 0, that node needed a time constant of about 300 ps, so it was still short of the rail when the next bit arrived. On an isolated bit the tap 5 crossing came 28 ps early, and the tap 0 to tap 5 sequence shrank from 203 ps to 181 ps (transient of `bench/predrv.sp` at typical, stagger code 0).

The delay is now split over two equal inverter stages per tap, each node carrying k units of half the size. Each node then settles well inside a UI, and the sequence on an isolated bit differs from that after a long run by 1 to 3 ps in the same bench at typical. The total unit capacitance and the energy are unchanged.
