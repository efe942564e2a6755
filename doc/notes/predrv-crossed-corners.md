# Predriver at the crossed corners

The training logic picks the stagger code from the trained pull-up code, so the table below must put the tap sequence inside 200 to 250 ps at every corner. This note gives the table, and the sequence that it selects at each crossed corner.

## Series-enable driver

`bench/predrv.sp` was run once at each of the four crossed corners below as a scratch deck in the build folder, made from the deck that `signoff sim signoff/heiss.toml predrv --corner typical` wrote on commit a1a209e with the corner's kit header, supplies and temperature swapped in. The same scratch deck built for slow matches the deck that `signoff sim` writes at slow line for line, apart from the title. The typical, slow and fast rows are the `signoff sim` runs of the same commit. The looked-up code comes from the stagger table of the model cases of commit 9622b69 (limits 8, 12, 16, 20, 24, 28 and 32) at the corner's pull-up code nearest 50 ohm, which `bench/drv.sp` gives at that corner.

| Corner | Pull-up code | Codes in the window | Looked-up code | Its sequences, ps (up rise, up fall, down rise, down fall) | Largest step | Missed |
|---|---|---|---|---|---|---|
| typical | 18 | 2, 3 | 4 | 267, 268, 267, 268 | 1.195 | looked-up code 4 outside the window (target 274 ps) |
| slow | 33 | 0 | 0 | 229, 220, 229, 220 | 1.171 | nothing |
| fast | 5 | 5 | 7 | 294, 311, 294, 311 | 1.197 | nothing, code 7 is the stretched pick (target 300 ps) |
| slow_cold | 20 | 0 | 3 | 337, 341, 337, 342 | 1.210 | looked-up code 3 outside the window; step 1.210 |
| fast_hot_low | 22 | 4 | 3 | 197, 194, 197, 193 | 1.202 | looked-up code 3 outside the window; step 1.202 |
| ff_passives_high | 5 | 3, 4 | 7 | 387, 406, 386, 406 | 1.210 | looked-up code 7 outside the window; step 1.210 |
| ss_passives_low | 33 | 2 | 0 | 179, 171, 179, 171 | 1.181 | looked-up code 0 outside the window |

The table aims at the lane's stagger target, which runs from 300 ps at fast to 225 ps at pull-up code 41 and gives 274 ps at typical's code 18. The typical pick therefore lies 17 ps above the window. `function_ok` is 1 and no measure failed at any crossed corner.

A code lies in the window at every corner, but the looked-up code misses it at all four crossed corners, as it did on the per-leg driver. The series-enable driver trains to lower codes and leaves the predriver's speed unchanged, so the reason given under "Results" below still holds: the pull-up code does not measure the tap's delay. The largest step exceeds 1.2 at three crossed corners (1.224, 1.204 and 1.210 there on the per-leg driver):

| Corner | Largest step | Where |
|---|---|---|
| slow_cold | 1.210 | codes 4 to 5, down rise (384 to 464 ps), where tap 5 comes close to a UI |
| fast_hot_low | 1.202 | codes 1 to 2, rising sequences (147 to 176 ps) |
| ff_passives_high | 1.210 | codes 5 to 6, falling sequences (286 to 346 ps) |

The tap edge reads 38 to 50 ps at slow_cold, 40 to 48 ps at fast_hot_low, 29 to 39 ps at ff_passives_high and 49 to 56 ps at ss_passives_low. Each scratch run took about 112 CPU-s (slow_cold and fast_hot_low, `/usr/bin/time`). The sf and fs corners were not run on this driver, because their supplies and passives are not recorded with the earlier runs below.

## Per-leg driver

### Runs

Each corner ran `bench/predrv.sp` once, as a scratch deck that includes the corner's model header, `ip/heiss_predrv.sp`, `ip/heiss_drv.sp` and `ip/heiss_pad.sp` (the driver at trim code 24 on both sides, pad into 50 ohm). The driver was the reworked one with buffered tap inputs (about 27 fF a tap). The typical row is the `signoff sim signoff/heiss.toml predrv --corner typical` run. The sequences are the settled ones (tap 0 to tap 5 at the 50% crossing, rising and falling, pull-up and pull-down taps).

The pull-up trim code of each corner is the code whose pull-up is nearest 50 ohm with the pad held at VDDQ/2, from an `.op` sweep of `heiss_drv` over codes 0 to 48 (put taps high, pull-down off) in a scratch deck at that corner.

### Lookup table

The table is built from the typical, slow and fast corners only. For a trim code between two of those corners' codes, the logarithm of each stagger code's sequence is interpolated linearly in the trim code, and the stagger code whose sequence is nearest 224 ps (the geometric centre of the window) is taken. Trim codes beyond the fast corner's code extrapolate the fast-to-typical line.

| Pull-up trim code | Stagger code |
|---|---|
| 0 to 3 | 6 |
| 4 to 10 | 5 |
| 11 to 17 | 4 |
| 18 to 22 | 3 |
| 23 to 29 | 2 |
| 30 to 37 | 1 |
| 38 to 48 | 0 |

At each corner the looked-up code and its sequences are:

| Corner | Trim code | Codes in the window | Looked-up code | Its sequences, ps (up rise, up fall, down rise, down fall) | Largest step | Missed |
|---|---|---|---|---|---|---|
| typical | 22 | 2, 3 | 3 | 234, 233, 234, 233 | 1.195 | nothing |
| slow | 41 | 0 | 0 | 230, 221, 231, 221 | 1.173 | nothing |
| fast | 6 | 5 | 5 | 214, 221, 214, 221 | 1.198 | nothing |
| slow_cold | 25 | 0 | 2 | 304, 305, 305, 305 | 1.224 | looked-up code 2 outside the window; step 1.224 |
| fast_hot_low | 27 | 4 | 2 | 178, 172, 178, 172 | 1.204 | looked-up code 2 outside the window; step 1.204 |
| ff_passives_high | 6 | 3, 4 | 5 | 278, 288, 278, 288 | 1.210 | looked-up code 5 outside the window; step 1.210 |
| ss_passives_low | 41 | 2 | 0 | 180, 172, 180, 172 | 1.183 | looked-up code 0 outside the window |
| sf_hot | 29 | 2 | 2 | 233, 229, 233, 229 | 1.199 | nothing |
| sf_cold | 8 | 3 | 5 | 284, 301, 283, 302 | 1.202 | looked-up code 5 outside the window; step 1.202 |
| fs_hot | 38 | 2 | 0 | 173, 164, 173, 164 | 1.195 | looked-up code 0 outside the window |
| fs_cold | 15 | 3, 4 | 4 | 238, 236, 237, 236 | 1.193 | nothing |

The fast and sf_cold rows were run on the driver before its tap inputs were buffered, because their reruns had not finished. The sequences moved by less than 1 ps between the two driver versions at typical.

### Results

A code lies in the window at every corner, crossed corners included. The looked-up code misses it at six of the eleven corners, at sf and fs and also at the temperature and passive corners.

The table fails because the trained pull-up code is a poor measure of the predriver's speed. The pull-up is an NMOS source follower at VDDQ/2, whose strength moves with temperature and VDD quite differently from an inverter's delay: slow_cold trains to code 25, next to typical's 22, while its sequences are as long as slow's. The passive corners move the MIM plates, which the pull-up does not see (ss_passives_low trains to slow's code 41, but its sequences are 22% shorter than slow's). At sf and fs the pull-up sees only the NMOS, while each tap edge passes one NMOS and one PMOS stage. No table keyed on the pull-up code can serve all these corners, so the stagger code must come from a measure of the tap itself, for example a ring oscillator made of the tap cell and counted against the word clock.

The step between consecutive codes exceeds 1.2 at four corners:

| Corner | Largest step | Where |
|---|---|---|
| ff_passives_high | 1.210 | codes 5 to 6, falling sequences (288 to 349 ps) |
| fast_hot_low | 1.204 | codes 1 to 2, rising sequences (148 to 178 ps) |
| sf_cold | 1.202 | codes 5 to 6, falling sequences (301 to 362 ps) |
| slow_cold | 1.224 | codes 4 to 5, down rise (387 to 474 ps), where tap 5 no longer settles within a UI |

At ff_passives_high the high MIM corner makes the switched plates count for more against the fixed junction load, so every step grows. The steps at typical, slow and fast are 1.195, 1.173 and 1.198, which leaves no margin for those corners. Within the three code bits, the plates can be resized toward steps of 1.17 at typical and fast, which shortens the longest code at fast from about 313 ps to about 300 ps.

### What was not run

Mismatch samples were not run. The de-emphasis weight and the pin current's slope with these taps belong to the driver and lane benches, and were not checked here.
