# Trip shift of the ZQ compare

After the input capacitors of the note on the sampler's kickback, the trip of the compare still sat 2.7 to 6.4 mV above the VDDQ/2 divider, and the shift kept its sign when the inputs were swapped. That pulled the trained pull-up 2 to 5% low.

## Cause

The pin reached its sampler input through two switches in series (the node select, then the swap), about 1 kohm. The divider reached its input through the swap alone, about 0.5 kohm, from its 0.8 pF MIM, which is stiff for the few hundred picoseconds of a decision. The input pair's kickback at the rising clock edge therefore moved the pin's input further than the divider's. The pin's input belongs to the pin whichever sampler input it is on, so the error kept its sign under the swap.

The cause was found on a scratch deck that holds only the comparator lines of `heiss_zq` (divider, switches, sampler and buffer), with the pin forced through 1 ohm, 50 ohm on the internal node and the clock at 31.25 MHz. At typical, 1 mV ramp steps, the trips against the clocked divider were:

| Change | Shift |
|---|---|
| none | +6.7 mV |
| pin forced through 50 ohm instead of 1 ohm | +6.7 mV |
| divider MIM 40 x 40 um (about 3.2 pF) instead of 20 x 20 um | +6.0 and +8.0 mV (straight, swapped) |
| a copy of the node select in the divider path | -0.3 mV |

The pin's own source impedance and the divider's filter do not matter. Only the switch count behind each input does.

## Fix

The divider now passes a copy of the node select (`XRon`, `XRop` held on, `XRfn`, `XRfp` held off, and the same 4 fF wire estimate) before the swap, so both inputs see the same switches and junctions. The input MIMs are 20 x 20 um (about 0.8 pF each) instead of 10 x 10 um, which cuts the kickback that any remaining difference can turn into a shift. The divider is unchanged and draws 47 uA from VDDQ.

Three attempts were recorded on the scratch deck, each with an upward and a downward ramp of 0.5 mV steps over ±8 mV, read against the divider's operating point:

| Attempt | typical, up / down | slow | fast |
|---|---|---|---|
| before | +5.6 / +4.9 mV | +2.1 / +3.4 mV | +5.6 / +7.4 mV |
| 1: divider select copy, on pair only | +0.6 / -1.1 mV | -0.9 / +0.4 mV | -1.9 / -0.1 mV |
| 2: as 1, with 20 x 20 um input MIMs | -0.4 / -0.1 mV | -0.9 / -0.1 mV | +0.6 / -0.6 mV |
| 3: as 2, with the off pair (committed) | -0.4 / -0.1 mV | -0.9 / -0.1 mV | -0.4 / -0.1 mV |

The larger input MIMs alone gave +0.1 / +0.4, +1.1 / +0.4 and +0.1 / +0.4 mV on the same deck. The up and down trips differ by up to 1 mV in every version, which is the sampler's own memory at a 0.5 mV step and not a shift.

## Results

The trim deck (`characterise_trim`, one run a corner, no mismatch) and `bench/zq.sp` (`signoff sim signoff/heiss.toml zq --corner NAME`) give:

| Corner | Divider | Trip, straight | Trip, swapped | Mean against the divider | `bench/zq.sp`, mean |
|---|---|---|---|---|---|
| typical | 250.00 mV | 249.56 mV | 249.56 mV | -0.44 mV | -0.55 mV |
| slow | 237.50 mV | 237.35 mV | 237.35 mV | -0.15 mV | -0.01 mV |
| fast | 262.50 mV | 261.64 mV | 261.64 mV | -0.86 mV | +0.93 mV |

The trim deck finds each trip to 0.625 mV. The bench reads the first 1 mV ramp step past the trip, so it can read up to 1 mV high. The slow trim run used the grid's first 0.1 to 0.9 VDDQ ramp (see the note on the replica grid's cost). At typical both ramps gave the same trips. Without mismatch the straight and swapped trips agree, so these runs test the shift and not the swap.

`bench/zq.sp` now takes its offsets against the divider's operating point, as the trim deck does. Read during the ramp, 8 ns after a reset edge, the divider still sat about 0.5 mV low at typical.

## Trip runs at the code nearest 50 ohm

The replicas now copy the series-enable legs of the driver, whose trim step is 3%, and the code nearest 50 ohm at typical moved from 22 to 18. `bench/zq.sp` ran its trip ramps with both codes held at 24, where the new pin replica is near 42 ohm against the 50 ohm bench resistor. A scratch copy of the bench with the driver and replicas of commit a054afc read a mean trip of +1.43 mV against the divider at typical (both trips +1.43 mV), against the 1 mV limit. With both codes held at 18 the same deck read +0.44 mV. The bench now holds both codes at the code that its own driver sweep finds nearest 50 ohm, as training does, and `signoff sim signoff/heiss.toml zq --corner typical` on commit 57489fc reads +0.44 mV.

At fast the row is open. `signoff sim signoff/heiss.toml zq --corner fast` on commit f669319 reads +1.65 mV straight and +0.45 mV swapped, a mean of +1.05 mV against 1 mV, while slow reads +0.41 mV on both and typical +0.44 mV. The straight and swapped trips differ by about one step of the bench's ramp (1.25 mV a compare). Scratch copies of the bench at fast with both codes held at 24 and at 6 read +0.97 mV (both trips) and +1.21 mV (+1.81 and +0.61 mV), so at fast the reading moves by a ramp step with the code held and no code choice is a fix. The earlier driver read +0.93 mV at fast.

The reading at fast came from the bench's 1.25 mV ramp step, and the note on the ramp step of the ZQ bench gives the finer ramp and its results.
