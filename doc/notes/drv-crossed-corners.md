# Driver at the crossed corners

`bench/drv.sp` was run once at each crossed corner as a scratch deck (the kit header of the corner, `ip/heiss_pad.sp` and `ip/heiss_drv.sp` included ahead of the bench), outside CI. The table gives the figures that bear on the driver's rules. The code nearest 50 ohm is the bench's own pick at that corner, and the slope ratio and tap 5's share are taken at that code.

| Figure | slow_cold | fast_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|
| Process, passives, temperature, VDD, VDDQ | ss, high, -40 C, 1.71, 0.475 V | ff, low, 125 C, 1.71, 0.475 V | ff, high, -40 C, 1.89, 0.525 V | ss, low, 125 C, 1.71, 0.475 V |
| Pull-up code 0 / full (ohm) | 90.9 / 28.4 | 99.2 / 29.7 | 57.9 / 17.5 | 134.1 / 41.6 |
| Pull-down code 0 / full (ohm) | 84.6 / 26.4 | 99.7 / 29.9 | 58.6 / 17.7 | 132.9 / 41.4 |
| Code nearest 50 ohm, pull-up / pull-down | 25 / 22 | 27 / 27 | 6 / 6 | 41 / 40 |
| Trim step, smallest to largest (%) | 2.22 to 2.54 | 2.42 to 2.77 | 2.43 to 2.65 | 2.18 to 2.54 |
| Tap 5 share, pull-up / pull-down (%) | 10.5 / 8.4 | 10.4 / 10.1 | 7.3 / 6.9 | 11.1 / 11.1 |
| Peak slope ratio, rising / falling | 1.253 / 1.263 | 1.189 / 1.168 | 1.252 / 1.136 | 1.244 / 1.211 |
| Leg gate 20-80 edge (ps) | 47 to 218 | 38 to 177 | 38 to 131 | 45 to 221 |
| Tap input (fF) | 25.5 | 28.0 | 27.0 | 27.0 |

## What missed

- The peak slope ratio exceeds 1.2 at slow_cold (both edges), ff_passives_high (rising) and ss_passives_low (both edges). The cause is the one described in `drv-leg-gate-merging.md`, and it misses at slow and fast as well.
- The leg gate edge is outside 40 to 50 ps at every crossed corner, because the shared turn-off resistor of each tap sees every leg that is on.
- Tap 5 carries 10.1 to 10.5% at fast_hot_low and 8.4 to 10.5% at slow_cold, below 11 to 13%. Both corners train to codes between 22 and 27, where the trim legs carry less of the drive. The rule is stated for the slow corner's codes (about 40), where tap 5 carries 11.1%.
- The trim step reaches 2.77% at fast_hot_low and falls to 2.18% at ss_passives_low (the pull-down trim legs drawn at 0.42 um with a longer channel lose more at ss).

Code 0 and the full code were checked against their own corners only (55 to 60 ohm at fast, below 45 ohm at slow). Every crossed corner keeps 50 ohm inside the code range.
