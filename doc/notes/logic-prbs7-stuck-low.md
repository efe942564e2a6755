# PRBS7 checker passed a stuck-low receiver

## Failure

`heiss_prbs7_check` checks each bit against bits 6 and 7 before it in the received stream, so it needs no alignment. The all-zero stream satisfies that recursion, because it is the recursion's locked state. A sampler that stays low, for example with Vref above the whole read swing, then passes every point, and the Vref sweep would take codes above the eye as passing.

A scratch testbench (not in the tree) fed the checker from `heiss_prbs7_gen`. With the recursion alone, 1600 clean bits gave 0 errors, one flipped bit gave 3, and 4 words of zeros gave 0.

## Fix

The checker also counts a bit as an error when it completes seven zeros in a row, which PRBS7 never sends (its longest run of zeros is 6). The same testbench then gives 0 errors for the clean stream, 3 for the flipped bit and 45 for the zeros. A stuck-high sampler needs no extra rule, because an all-one stream fails the recursion on every bit.
