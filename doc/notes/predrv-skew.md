# Predriver pull-up and pull-down taps out of step

The pull-up taps take `din` through the transmission gate and the pull-down taps through the true-side inverter, so the two sides only switch together when both paths have the same delay for both edges. After the input stage was upsized against duty-cycle distortion, the true-side inverter (1.5/3 um) fell more slowly than the gate passed its edge, and on a falling `din` the pull-down taps rose 39 ps after the pull-up taps fell. `bench/predrv.sp` as it then was printed `skew_ps` of 35 to 63 ps at the right code at slow, typical and fast.

The true-side inverter was given a 3 um NMOS, which it keeps. In a single transient at typical, stagger code 1 of the first 2-bit bank, tap 0 of the two sides then crossed within 6 ps on a rising `din` and within 9 ps on a falling one. The worst tap over the whole burst was further apart, because the pull-up and pull-down sequences differed slightly in length. `skew_ps` was 17 ps at typical (code 1), 30 ps at slow (code 0) and 36 ps at fast (code 3).

Those figures are from the predriver before its stagger bank was rebuilt with shared tap gates (see "Predriver stagger bank too narrow for the corners"). The present `bench/predrv.sp` prints no per-tap skew. It prints the largest difference between the pull-up and pull-down sequences (`up_down_spread_ps`), which is 1.1 ps at typical (`signoff sim signoff/heiss.toml predrv --corner typical`). The tap-by-tap skew between the sides was not measured again.
