# Predriver pull-up and pull-down taps out of step

The pull-up taps take `din` through the transmission gate and the pull-down taps through the true-side inverter, so the two sides only switch together when both paths have the same delay for both edges. After the input stage was upsized against duty-cycle distortion, the true-side inverter (1.5/3 um) fell more slowly than the gate passed its edge, and on a falling `din` the pull-down taps rose 39 ps after the pull-up taps fell. `bench/predrv.sp` printed `skew_ps` of 35 to 63 ps at the right code at slow, typical and fast.

The true-side inverter now has a 3 um NMOS. In a single transient at typical, stagger code 1, tap 0 of the two sides now crosses within 6 ps on a rising `din` and within 9 ps on a falling one. The worst tap over the whole burst is still further apart, because the pull-up and pull-down sequences differ slightly in length: `skew_ps` is 17 ps at typical (code 1), 30 ps at slow (code 0) and 36 ps at fast (code 3) in `bench/predrv.sp`.
