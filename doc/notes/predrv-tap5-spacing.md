# Predriver last spacing short on rising taps

Tap 5 carries the emphasis mux in its OAI221 gate, so its `dind` input toggles, while taps 0 to 4 first had that input tied to VDD. At a rising output edge `dind` always holds the previous bit, which turns the tap 5 device off, while in taps 0 to 4 it was on and its internal stack node had to be charged too. The tap 4 to tap 5 spacing on rising outputs was 32 ps against about 40 ps for the others (`bench/predrv.sp` at typical, stagger code 0).

Taps 0 to 4 now take `dind` (or its complement on the pull-down side) on the input whose partner is tied on, so their logic is unchanged and their stack sees the same state as tap 5 at every edge. The last spacing is now 38 ps at the same corner and code.
