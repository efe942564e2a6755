# Write record under mismatch

## Failure

In the CI run of commit af14e66 every one of the training bench's six mismatch samples stopped in the write record (`bench/train_write.py`) with "Timestep too small" in the first few femtoseconds of the transient. The node named changed from sample to sample (`vac_d#branch`, a decoupling copy's MOS drain, `xdrv.pub5`, `xpredrv.xd4.sharp`). The nominal corners ran. The three mismatch rows of the training bench therefore got no value.

## Cause

The deck carried two copies of the die decoupling for its `.ac`, each with ideal sources straight across it. Scratch copies of the failing decks (samples 1, 2, 4 and 6 at typical, 2 ns of transient) showed:

| Change | Result |
|---|---|
| none | stops at the first step |
| 1 mohm in series with each copy's sources | sample 1 runs, samples 4 and 6 still stop |
| first step 0.05 ps, as the lane uses | samples 1 and 2 run, samples 4 and 6 still stop |
| trapezoidal rule, or the sparse solver | sample 4 still stops |
| decoupling copies removed | sample 4 runs |

## Fix

The decoupling copies and their `.ac` moved to a deck of their own (`decoupling_ac`), and the record starts with the lane's 0.05 ps first step. `characterise_write` then ran on samples 4 and 6. `signoff sim signoff/heiss.toml train --corner typical --samples 6` on commit 6f55781 met the three rows, with the pull-up at 49.3 to 51.9 ohm, the pull-down at 49.1 to 50.4 ohm and no failed training step.

## Second failure at the fast corner

The CI run of commit 12a1108 then failed `pu_impedance`, and its printout named no corner. `signoff sim signoff/heiss.toml train` on that commit met the rows at slow, and at fast the nominal record stopped at 1 fs (`xdrv.pub5`) with the 0.05 ps first step, where the 1 ps first step of commit af14e66 had run. A scratch copy of that deck (`write_record.sp` at fast, 2 ns of transient) ran with first steps of 1, 0.2 and 0.01 ps and stopped at 0.05 ps with gear or trapezoidal integration, so the first step alone only moves the failure about.

The record now starts cold, as the lane's slice does: the rails and metered supplies start at their values through `.ic` and every other node at 0 V, with `uic`. The circuits settle within the 2 ns before the first data edge. On commit b6fd761, `signoff sim signoff/heiss.toml train` met the impedance and training rows at fast (50.9/50.2 ohm), at slow (49.6/49.2 ohm) and at typical with six mismatch samples (pull-up 49.3 to 51.9 ohm, pull-down 49.1 to 50.4 ohm, no failed step).
