# Ramp step of the ZQ bench

With the series-enable replicas, `signoff sim signoff/heiss.toml zq --corner fast` read the ZQ compare's trips at +1.65 mV straight and +0.45 mV swapped, a mean of +1.05 mV against the 1 mV limit of the trip shift, while typical and slow held.

## Cause

The shift was the bench's ramp step, not the circuit. Each trip ramp ran 20 mV either side of VDDQ/2 over 32 compares, so the pin moved 1.25 mV between compares, and the bench reads the pin at the first compare that flips. Each trip could therefore read up to 1.25 mV above the true one. The straight and swapped trips fell on different steps of that grid, and the grid's phase against the trip moves with the held code, because the pin sits below the forcing source by the drop across its 1 ohm. That fits the readings of +0.97 and +1.21 mV at fast with codes 24 and 6 held.

The comparator's input network is unchanged by the new legs. During the trip ramps the pin is forced through 1 ohm, so the replica's wider legs on the pin do not reach the sampler's inputs.

A scratch copy of the fast bench (code 5 on both replicas, the driver left out) ramped the pin 6 mV either side of the divider's operating point, up and then down, and read every compare. The trip lies between the last compare on one side and the first on the other:

| Ramp | Straight | Swapped |
|---|---|---|
| up | +0.23 to +0.60 mV | -0.12 to +0.24 mV |
| down | +0.05 to +0.42 mV | -0.30 to +0.06 mV |

The mean of the two trips therefore lies between about -0.1 and +0.4 mV at fast. The up and down trips differ by about 0.2 mV, which is the sampler's own memory. The same deck with code 6 held read the first flips at +0.03 mV on both up ramps, and on the down ramps between +0.21 and +0.58 mV (straight) and between -0.15 and +0.21 mV (swapped), so the held code moves the trips by less than a fine step.

Note that the straight path's decisions are not monotonic within about 1 mV of its trip. With code 6 the up ramp read high at +0.03 mV, low at +0.39 mV and high from +0.76 mV on, and the down ramps read one high compare among low ones at -1.03 mV (code 5) and at -0.15 and -0.87 mV (code 6). The swapped path did not show it. The bench reads the first flip of the up ramp, so such a decision can read the straight trip up to about 0.7 mV early, with the fine ramp as with the coarse one. It was not followed further.

## Fix

`bench/zq.sp` now ramps the pin 6 mV either side of VDDQ/2 over the same 32 compares, so the pin moves 0.375 mV a compare. The figure is unchanged in kind. It is still the pin at the first compare past each trip, against the divider's operating point, and the mean of the straight and swapped trips. It can still read high, but by at most 0.375 mV a trip. A trip beyond 6 mV now never flips and reports 1000 mV, which fails its 5 mV row as the trip itself would.

## Cost

The ramps keep their length and their compares, so the bench costs the same CPU as before. At fast the bench took 2.6 CPU-min, against 3.1 CPU-min for the 1.25 mV ramp (both on a shared machine), and at slow 2.4 CPU-min. Keeping the ±20 mV span at 0.375 mV a compare would have needed about 107 compares a ramp, about 3.3 times the length of the trip transient, at every corner in CI.

The training's trim deck is not changed. Its trip search bisects ±20 mV in six steps to 0.625 mV, and each further step costs one more transient of two compares for each trip.

## Results

`signoff sim signoff/heiss.toml zq --corner NAME` on commit 8a1c984:

| Corner | Code | Replica tracking | Divider error | Straight | Swapped | Mean | Resolve pin, node |
|---|---|---|---|---|---|---|---|
| typical | 18 | 0.20% | 0.00001% | -0.49 mV | -0.49 mV | -0.49 mV | not read |
| slow | 33 | 0.15% | -0.00003% | -0.51 mV | -0.51 mV | -0.51 mV | 1, 1 |
| fast | 5 | 0.24% | 0.00001% | +0.60 mV | +0.24 mV | +0.42 mV | 1, 1 |

At typical the bench's last transient (resolve at pull-up code 48 over pull-down code 0, 144 ns) had not finished when `signoff sim` stopped the run at its 30 minute time-out, where the whole bench takes 2.4 to 2.6 CPU-min at slow and fast. Every typical row therefore counts as not measured in that run, and the typical figures above are read from its log, which had printed them before the stop. The first resolve transient read `cmp` low at both selects (-2.4 and -1.2 uV), as it should. The trip ramps do not reach that transient, whose forcing source sits behind 1 Tohm, so the stall is not a result of the finer ramp, but the bench at typical must be run again and its last transient looked into.
