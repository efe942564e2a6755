# Compare flags in the ZQ bench

The first `bench/zq.sp` set `resolve_sel0` and `resolve_sel1` from a `let` line that compared with `<` and `>`. In a `.control` block ngspice reads those characters as redirection, so the line failed with "No such file or directory", the flag was never cleared, and both flags read 1 whatever the sampler decided (`signoff sim signoff/heiss.toml zq --corner slow`). The decisions themselves were right in that run (`cmp` near 0 V at the weak codes and 1.71 V at the strong codes, at both selects).

The comparisons in `let` lines are now written `gt` and `lt`. Comparisons in `if` lines are not affected.
