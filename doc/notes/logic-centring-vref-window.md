# Vref sweep took its window from the delay circle

## Failure

The first `heiss_read_centring` walked the Vref sweep's passing codes with the index that the delay sweeps use, which wraps at the number of phase bins in one UI. With `ui_codes` of 40 codes the Vref codes 40 to 63 were read as codes 0 to 23. In a scratch SystemVerilog testbench (not in the tree) with a behavioural read eye that passes Vref codes 10 to 40, the window was taken as codes 10 to 0, Vref was set to 5, and the final delay sweep found no passing code, so training ended in a centring failure.

## Fix

The Vref sweep now walks its 64 codes in a straight line without wrapping. The same testbench picks Vref 25, the centre of codes 10 to 40.
