# Half-step leg

Each replica carries one leg that the driver lacks, with half the conductance of trim leg 24. A search from the weak end then stops at the first code whose driver impedance lies within half a step of 50 ohm on either side, rather than a whole step below it.

A minimum-width leg is too strong for half of trim leg 24, so the leg is drawn at 0.42 um with a longer channel, as the driver's weakest pull-down legs are. The channel was chosen on single legs at Vds = VDDQ/2 with the gate at VDD (scratch deck `half_leg`, typical, slow and fast headers):

| Side | Leg | Ratio to trim 24, typical | slow | fast |
|---|---|---|---|---|
| Pull-up | W = 0.42, L = 0.16 um | 0.500 | 0.449 | 0.515 |
| Pull-down | W = 0.42, L = 0.27 um | 0.496 | 0.471 | 0.509 |

Note that the kit's bins change between L = 0.17 and 0.18 um, where the pull-up ratio at slow rises again, so you should not move the pull-up leg into that range.

The half step is fixed, while the trained code moves with the corner. At the fast corner's code 6 half of trim leg 24 is about 1.9% of the conductance that is on, and at the slow corner's code 41 about 0.8%, against 1.25% at mid code. The search's quantisation therefore lies within about -0.5% to +2.0% at fast and -1.7% to +0.8% at slow instead of ±1.25%. This follows from the arithmetic of the geometric legs and has not been run through a search.

## Series-enable replicas

With the series-enable legs, each half-step leg is a copy of trim leg 24's leg and enable at half their widths (0.625 and 1.875 um on the pull-up, 0.49 and 1.465 um on the pull-down), both gates held at VDD. `bench/zq.sp` (`signoff sim signoff/heiss.toml zq --corner typical`, commit b6b1bb3) reads the half-step leg at 0.446 of the step from code 24 to 25, and the replica within 0.20% of the driver plus that step at code 18. The trained code at slow now lies near 33 and at fast near 5, where half of trim leg 24 is about 1.2% and 2.6% of the conductance that is on (3% of code 0 times 1.03 to the 24th, over 1.03 to the 33rd or the 5th).
