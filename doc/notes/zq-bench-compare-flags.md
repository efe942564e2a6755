# Compare flags in the ZQ bench

The first `bench/zq.sp` set `resolve_sel0` and `resolve_sel1` from a `let` line that compared with `<` and `>`. In a `.control` block ngspice reads those characters as redirection, so the line failed with "No such file or directory", the flag was never cleared, and both flags read 1 whatever the sampler decided (`signoff sim signoff/heiss.toml zq --corner slow`). The decisions themselves were right in that run (`cmp` near 0 V at the weak codes and 1.71 V at the strong codes, at both selects).

The comparisons in `let` lines are now written `gt` and `lt`. Comparisons in `if` lines are not affected.

After the divider select copy was added, a scratch copy of `bench/zq.sp` with the typical header gave `resolve_sel0 = 0` and `resolve_sel1 = 0`, although `pin_cmp` and `node_cmp` read -2.4 uV and -0.8 uV at the weak codes and 1.80 V at the strong codes. The flag line also counted any negative reading as a missed measure, and a settled low `cmp` can sit a few microvolts below ground. A missed measure now counts only below -0.5 V, where the -1 that the bench sets before each measure lies.
