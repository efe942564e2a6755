# Vref bench transient stopped early

A version of `bench/vref.sp` that stepped from code 0 to code 63 at 5 ns and back at 45 ns, with an 85 ns transient at the default maximum step (10 ps), stopped at 67.5 ns at the typical corner with "Timestep too small" at the node `vckb#branch`. The time is a rising edge of `ck1gb`, the clock of the second sampler. A scratch kickback probe with a 2 ps step had stopped the same way at 16 ns. The deck still printed figures from the partial run, because the settling and ripple vectors exist up to the stop.

The cause was not found. The bench now caps the step at 5 ps and runs for 40 ns (step up at 5 ns, back down at 30 ns), and it counts a transient that ends before 40 ns in `failed_measures`, so that a partial run does not pass. The same 85 ns deck with Gear integration also completed. With the 5 ps cap the bench takes 43, 42 and 65 CPU-s at typical, slow and fast under `signoff sim`.
