# Predriver front end added duty-cycle distortion

With a 0.84/1.68 um input inverter and a 0.84 um transmission gate feeding six OAI221 inputs, a falling `din` reached the taps 45 ps later than a rising one (latency 458 ps against 503 ps to the tap 0 crossing, single transient of the `bench/predrv.sp` circuit at typical, stagger code 1 of the first 2-bit bank). The rising input inverter edge and the transmission gate were both slow into the 30 fF of gate and wire on `dinc`, and the pull-down taps inherited the same skew, so the driver would have widened every high bit.

The input inverter was made 1/2.5 um, the true-side inverter 3/3 um and the transmission gate 2 um, and these sizes are kept. The two latencies became 442 ps and 432 ps at the same corner and code, and the `din` input capacitance rose to about 6 fF.

Those latencies were taken on the predriver before its stagger bank was rebuilt. The transmission gate and the true-side inverter now drive two shared tap gates instead of six (see "Predriver stagger bank too narrow for the corners"). The present `bench/predrv.sp` prints no latency, so the difference between rising and falling latency has not been measured on the present predriver.
