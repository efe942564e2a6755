# Predriver front end added duty-cycle distortion

With a 0.84/1.68 um input inverter and a 0.84 um transmission gate feeding six OAI221 inputs, a falling `din` reached the taps 45 ps later than a rising one (latency 458 ps against 503 ps to the tap 0 crossing, single transient of the `bench/predrv.sp` circuit at typical, stagger code 1). The rising input inverter edge and the transmission gate were both slow into the 30 fF of gate and wire on `dinc`, and the pull-down taps inherited the same skew, so the driver would have widened every high bit.

The input inverter is now 1/2.5 um, the true-side inverter 3/3 um and the transmission gate 2 um. The two latencies are now 442 ps and 432 ps at the same corner and code, and the `din` input capacitance rose to about 6 fF.
