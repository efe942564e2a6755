# Driver at the crossed corners

## Series-enable driver

`bench/drv.sp` was run once at each of the four crossed corners below as a scratch deck in the worktree's build folder (the corner's kit header, `ip/heiss_pad.sp` and the driver of commit f669319 included ahead of the bench), outside CI. The same deck at slow matches the header that `signoff sim` writes, line for line.

| Figure | slow_cold | fast_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|
| Pull-up code 0 / full (ohm) | 91.0 / 20.8 | 99.4 / 23.0 | 58.2 / 13.2 | 134.3 / 31.2 |
| Pull-down code 0 / full (ohm) | 84.6 / 19.3 | 99.6 / 23.1 | 58.6 / 13.4 | 132.9 / 30.6 |
| Code nearest 50 ohm, pull-up / pull-down | 20 / 18 | 22 / 23 | 5 / 6 | 33 / 33 |
| Trim step, smallest to largest (%) | 2.78 to 3.27 | 2.83 to 3.16 | 2.84 to 3.23 | 2.81 to 3.23 |
| Tap 5 share, pull-up / pull-down (%) | 9.8 / 10.0 | 9.4 / 8.8 | 4.4 / 6.8 | 11.6 / 11.4 |
| Peak slope ratio, rising / falling | 1.202 / 1.197 | 1.213 / 1.190 | 1.236 / 1.209 | 1.220 / 1.210 |
| Leg gate 20-80 edge (ps) | 74 to 131 | 68 to 132 | 79 to 128 | 65 to 164 |
| Tap input (fF) | 24.6 | 27.2 | 26.1 | 26.3 |
| Pad capacitance, every leg off (fF) | 132.8 | 114.6 | 109.9 | 138.1 |
| Gate energy per cycle (fJ) | 715 | 779 | 873 | 753 |

The rising edge misses 1.2 at every crossed corner (by 0.002 at slow_cold and up to 0.036 at ff_passives_high), and the falling edge misses it at ff_passives_high and ss_passives_low (1.209 and 1.210). The sign-off corners meet both edges with less than 0.02 to spare, so the crossed corners show how little margin the tap buffer has. The driver of commit b6b1bb3, with a 2 um pull-up gate resistor, read 1.256/1.1995, 1.229/1.175, 1.308/1.171 and 1.190/1.199 at the same corners, so the shorter resistor traded falling-edge margin for rising-edge margin here as well.

Tap 5 carries 8.8 to 10.0% at slow_cold and fast_hot_low, below 11 to 13%, for the reason given for the per-leg driver below (both corners train to codes near 20). ss_passives_low carries 11.4 to 11.6%, as the slow corner does. Every crossed corner keeps 50 ohm inside the code range. The sf and fs corners and mismatch samples were not run.

### Rerun with the retuned predriver

`bench/drv.sp` drives the taps from its own sources (45 ps apart, 45 ps edges through 200 ohm), so the predriver does not enter it. It was run again at the four crossed corners as scratch decks made from the deck that `signoff sim signoff/heiss.toml drv --corner typical` wrote on commit a1a209e, with the corner's kit header, supplies and temperature swapped in, and every figure above came out the same (tap 5 share 9.8/10.0, 9.4/8.8, 4.4/6.8 and 11.6/11.4%). `signoff sim` at the sign-off corners on the same commit gave the figures of "Merging the leg current steps" again, with tap 5 carrying 11.6/11.4% at slow.

The same scratch deck was also run at the slow process with VDDQ raised to 0.525 V (ss devices, high passives, 125 C, VDD 1.71 V):

| Figure | slow, VDDQ 0.525 V |
|---|---|
| Pull-up code 0 / full (ohm) | 143.7 / 33.3 |
| Pull-down code 0 / full (ohm) | 135.5 / 31.2 |
| Code nearest 50 ohm, pull-up / pull-down | 35 / 33 |
| Tap 5 share, pull-up / pull-down (%) | 10.9 / 11.4 |
| Peak slope ratio, rising / falling | 1.190 / 1.138 |
| Leg gate 20-80 edge (ps) | 79 to 172 |

The full code stays below 45 ohm on both sides. The higher VDDQ raises the pull-up's source and weakens it by 7% at code 0 and at the full code, so the pull-up trains two codes higher than at slow, and tap 5's pull-up share falls to 10.9%, just below 11%.

## Per-leg driver

`bench/drv.sp` was run once at each crossed corner as a scratch deck (the kit header of the corner, `ip/heiss_pad.sp` and `ip/heiss_drv.sp` included ahead of the bench), outside CI. The driver is the one with graded fixed legs and 1 um trim switches described under "Further attempts" in "Merging the leg current steps", as committed in 67399ef. The same scratch deck at slow and fast gives the figures that `signoff sim signoff/heiss.toml drv` gives there (slope ratios 1.148 and 1.186 at slow, 1.174 and 1.152 at fast), so it reads as the bench does.

The table gives the figures that bear on the driver's rules. The code nearest 50 ohm is the bench's own pick at that corner, and the slope ratio and tap 5's share are taken at that code.

| Figure | slow_cold | fast_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|
| Process, passives, temperature, VDD, VDDQ | ss, high, -40 C, 1.71, 0.475 V | ff, low, 125 C, 1.71, 0.475 V | ff, high, -40 C, 1.89, 0.525 V | ss, low, 125 C, 1.71, 0.475 V |
| Pull-up code 0 / full (ohm) | 91.8 / 28.5 | 98.5 / 29.6 | 57.7 / 17.5 | 135.3 / 41.7 |
| Pull-down code 0 / full (ohm) | 84.6 / 26.4 | 99.7 / 29.9 | 58.6 / 17.7 | 132.9 / 41.4 |
| Code nearest 50 ohm, pull-up / pull-down | 25 / 22 | 27 / 27 | 6 / 6 | 41 / 40 |
| Trim step, smallest to largest (%) | 2.24 to 2.55 | 2.42 to 2.75 | 2.43 to 2.65 | 2.18 to 2.54 |
| Tap 5 share, pull-up / pull-down (%) | 10.6 / 8.4 | 10.3 / 10.1 | 7.2 / 6.9 | 11.2 / 11.1 |
| Peak slope ratio, rising / falling | 1.1888 / 1.1898 | 1.1658 / 1.1737 | 1.1919 / 1.1996 | 1.1391 / 1.1692 |
| Leg gate 20-80 edge (ps) | 59 to 207 | 46 to 178 | 42 to 121 | 61 to 221 |
| Tap input (fF) | 25.5 | 28.0 | 27.0 | 27.0 |
| Pad capacitance, every leg off (fF) | 92.5 | 80.1 | 76.8 | 96.1 |
| Gate energy per cycle (fJ) | 1156 | 1252 | 1128 | 1438 |

The peak slope ratio now meets 1.2 on both edges at every crossed corner. Before the change it read 1.253 and 1.263 at slow_cold, 1.252 rising at ff_passives_high, and 1.244 and 1.211 at ss_passives_low. The falling edge at ff_passives_high went the other way, from 1.136 to 1.1996, and it meets the limit with no margin. The shortest leg gate edge at fast_hot_low and ff_passives_high moved from 38 ps into the 40 to 50 ps aim, but the longest still lies far above it. No other figure crossed a limit.

### What missed

- The leg gate edge is outside 40 to 50 ps at every crossed corner, because the shared turn-off resistor of each tap sees every leg that is on. At slow_cold and ss_passives_low even the shortest edge (59 and 61 ps) is longer than 50 ps.
- Tap 5 carries 10.1 to 10.3% at fast_hot_low and 8.4 to 10.6% at slow_cold, below 11 to 13%. Both corners train to codes between 22 and 27, where the trim legs carry less of the drive. The rule is stated for the slow corner's codes (about 40), where tap 5 carries 11.2 and 11.1% (and so does ss_passives_low). The 6.9 to 7.2% at ff_passives_high is the fast corner's own figure at code 6, which the rule does not cover.
- The trim step reaches 2.75% at fast_hot_low and falls to 2.18% at ss_passives_low (the pull-down trim legs drawn at 0.42 um with a longer channel lose more at ss).

Code 0 and the full code were checked against their own corners only (55 to 60 ohm at fast, below 45 ohm at slow). Every crossed corner keeps 50 ohm inside the code range.

Only these four crossed corners were run, once each, with every figure that the bench prints. The sf and fs corners were not run for the driver, and no mismatch sample was run.
