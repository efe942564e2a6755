# Model sampler deck

## Failure

The first sampler deck in `bench/train_blocks.py` (`sweep_sampler`) kept its bisection bounds in ngspice vectors. Every `tran` inside the loop makes a new plot, and a vector made with `let` belongs to the plot that was current when it was made, so after the first step the bounds were gone. ngspice printed `Error: RHS "middle" invalid` and `Cannot alter parameters`, the threshold was never set, and every figure of the deck came out empty at the typical corner.

## Fix

The bounds, the half-supply level and the threshold are now shell variables (`set low = $middle`), which survive a change of plot, as `bench/sampler.sp` already does. A bisection that ends within 1 mV of its 30 mV bound, or an aperture search that ends within 5 ps of its 150 ps bound, raises an error instead of giving a figure.

## Results

Figures from `sweep_sampler` in scratch runs with the scratch model headers (seed 1), one `heiss_sampler` at a reference of VDDQ/4:

| Corner | Offset | Aperture | Aperture centre after the clock's mid crossing |
|---|---|---|---|
| typical | 0.93 mV | 41.0 ps | 55.5 ps |
| slow | 0.78 mV | 48.6 ps | 68.9 ps |
| fast | 1.12 mV | 35.7 ps | 44.3 ps |

The aperture is wider than the plan's 30 ps at every corner. The link model subtracts the measured aperture from the read eye, so the read margin carries it.
