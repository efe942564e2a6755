# Predriver last spacing short on rising taps

Tap 5 carries the emphasis mux in its OAI221 gate, so its `dind` input toggles, while taps 0 to 4 first had that input tied to VDD. At a rising output edge `dind` always holds the previous bit, which turns the tap 5 device off, while in taps 0 to 4 it was on and its internal stack node had to be charged too. The tap 4 to tap 5 spacing on rising outputs was 32 ps against about 40 ps for the others (`bench/predrv.sp` at typical, stagger code 0 of the first 2-bit bank).

Taps 0 to 4 were then given `dind` (or its complement on the pull-down side) on the input whose partner is tied on, so their logic was unchanged and their stack saw the same state as tap 5 at every edge. The last spacing became 38 ps at the same corner and code.

The tap gates are now shared, one for taps 0 to 4 and one for tap 5 on each side, each behind a two-inverter buffer (see "Predriver stagger bank too narrow for the corners"). The gate of taps 0 to 4 still takes `dind` on the input whose partner is tied on, so both gates see the same stack state at every edge. The present `bench/predrv.sp` prints no per-tap spacing, so the last spacing was not measured on the present predriver.
