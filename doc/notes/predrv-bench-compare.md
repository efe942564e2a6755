# Predriver bench comparisons written to files

In the first `bench/predrv.sp` control block, tests such as `let bad = bad + (tx < 0)` and `(vs > hi)` were read by ngspice as output redirections. They wrote stray files into the run folder and left the failure count and the function checks at their old values, so a failed check could print 1. The string test `if $dir eq rise` also never matched, so the falling edges were measured with the rising thresholds.

The bench now uses `lt` and `gt`, tells the edge directions apart with `strcmp`, counts the passing samples of the function check and prints 1 only when every sample passed. The first bench also picked a best stagger code and kept it and its current in the `const` plot across the transient runs. The present bench picks no code. It prints the sequences of all eight codes of the 3-bit bank and the summary figures taken over them.
