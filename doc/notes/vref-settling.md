# Vref settling and ripple

The ladder with a 1 pF filter missed both budgets. `bench/vref.sp` as it then was (one step from code 0 to code 63, 40 ns) gave `settle_ns = 34.57` and 5.55 mV of ripple at the typical corner, against 20 ns and 1 LSB (3.1 mV at 0.5 V). A larger filter would have lowered the ripple and lengthened the settling, so neither could be met on its own.

## Cause

The kickback does not sit on `vref` for long. A scratch deck at typical, with both samplers clocking on an ideal 226 mV source behind 3.9 kohm and 0.97 pF, showed a dip of about 4.5 mV within 25 ps of each clock edge that the sampler itself returned within about 250 ps (5.15 mV peak to peak). The ripple is therefore the kick charge (about 4.6 fC) over the capacitance on `vref`, and the ladder's resistance hardly enters it. Below 3.1 mV you need about 2.5 pF on `vref` at the fast corner. With that capacitance, settling within 20 ns at the slow corner needs a source resistance near 1 kohm, a quarter of what the old ladder and switch tree gave.

## Fix

The ladder impedance was lowered, and the switch tree was replaced by a two-level select (see "Vref switch tree resistance and load"). The filter is now two 27 x 27 um MIM plates (2.95 pF at typical). The ladder draws about 189 uA from VDDQ at typical, six times the old 32 uA, and this current counts in the read path. A reference buffer was not needed, so the block has no offset or settling of its own beyond the ladder's RC.

Three attempts are recorded. Each used a scratch copy of `bench/vref.sp` as it then was (the corner's model header and the `ip/` files included) with the sampler of commit a97c72c.

| Attempt | Ladder | Selection | Filter | `settle_ns` at slow | `vref_ripple_mv` at fast |
|---|---|---|---|---|---|
| 1 | 3.18 kohm, five units a segment | binary tree, 4 to 32 um | 2.5 pF | 23.6 | 2.76 |
| 2 | 2.65 kohm, six units a segment | binary tree, 12 to 64 um | 2.7 pF | 20.6 | 2.43 |
| 3 | 2.65 kohm, six units a segment | two-level select, 16 and 48 um | 2.7 pF | 16.1 | 2.39 |

The released block is attempt 3 with the filter raised to 2.95 pF, which moved ripple margin from the slow corner's settling to the fast corner's ripple.

## Results

The figures below come from `signoff sim signoff/heiss.toml vref --corner NAME` with the present `bench/vref.sp`. The sampler was the working copy of `ip/heiss_sampler.sp` with the reset equalisers (git blob 8cf3ea0), which reads 0.24 and 0.37 mV more ripple than the one of commit a97c72c at typical and fast (same block, same deck, filter of attempt 3).

| Figure | typical | slow | fast |
|---|---|---|---|
| `vref_code0_mv` | 25.00 | 23.96 | 26.08 |
| `vref_code63_mv` | 225.00 | 213.72 | 236.27 |
| `step_min_mv` | 3.174 | 3.012 | 3.336 |
| `step_max_mv` | 3.175 | 3.013 | 3.337 |
| `settle_ns` (budget 20) | 13.56 | 17.07 | 11.05 |
| `settle_down_ns` (printed only) | 3.84 | 5.21 | 2.84 |
| `vref_ripple_mv` (budget 3.1) | 2.08 | 1.88 | 2.56 |
| `ladder_ua` | 188.5 | 154.5 | 231.1 |
| `vref_vdd_ua` | 0.012 | 0.26 | 0.003 |

Code 0 and code 63 lie within 0.3 mV of 0.05 and 0.45 VDDQ at every corner. The step from code 63 down to code 0 settles faster than the step up, because the ladder's Thevenin resistance at code 0 (0.05 x 0.95 of the ladder) is a fifth of that at code 63 (0.45 x 0.55).

The step from code 31 to code 32 was checked in a scratch deck at slow and fast only. The decoder passes through other groups on the way, so `vref` dips by 16.6 mV at slow and 26.9 mV at fast, and it is back within 1 LSB after 2.2 and 2.0 ns. No other code step was run.

## Crossed corners

The same bench was run once at the crossed corners as scratch copies (the corner's model header and the `ip/` files included, sampler blob 8cf3ea0). Every figure is within its budget there too.

| Corner | `settle_ns` | `vref_ripple_mv` | `ladder_ua` |
|---|---|---|---|
| slow_cold | 17.07 | 2.64 | 160.6 |
| fast_hot_low | 10.56 | 1.31 | 201.2 |
| ff_passives_high | 16.05 | 2.52 | 176.8 |
| ss_passives_low | 11.07 | 1.44 | 202.0 |
| sf_hot | 13.56 | 1.77 | 174.4 |
| sf_cold | 13.63 | 2.82 | 200.4 |
| fs_hot | 13.56 | 1.57 | 174.4 |
| fs_cold | 13.56 | 2.07 | 200.4 |
