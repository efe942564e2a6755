# Sampler items still open

`bench/sampler.sp` runs one transient of 30.6 ns. A loop on `q` moves the pin level until the sampler's decisions split, and the mean of `inp` minus `inn` over the last four cycles is `offset_mv`. The loop then freezes, and a -2, -2, +2, +2, -2, +2, -2 mV pattern around the trip point gives `memory_ok` and `resolve_ps_2mv`, followed by +20 and -20 mV for `clk_to_q_ps_20mv`. `kickback_mv` is the peak-to-peak of `inn` over the same four cycles, with both samplers clocking on `heiss_vref` at code 31. Three copies on 25 ohm give `aperture_ps` (see "Sampler aperture"). The clocks are shaped from a sine because pulse sources stopped long transients on two breakpoints one rounding step apart.

These figures are from `signoff sim signoff/heiss.toml sampler --corner NAME` with the bench of "Sampler bench aborts on mismatch samples" (B-source tables, KLU) and the committed sizes:

| Figure | Budget | typical | slow | fast | Met |
|---|---|---|---|---|---|
| `memory_ok` | 1 | 1 | 1 | 1 | yes |
| `resolve_ps_2mv` | at most 500 | 376.8 | 468.1 | 299.8 | yes |
| `clk_to_q_ps_20mv` | | 324.6 | 409.4 | 258.8 | |
| `aperture_ps` | at most 30 | 34.4 | 33.6 | 27.9 | no at typical and slow |
| `kickback_mv` (peak to peak on `inn`) | at most 3.1 | 1.88 | 1.34 | 2.49 | yes |
| `offset_mv`, corner run | | -1.59 | -0.62 | -1.55 | |
| `offset_mv`, 3 sigma of 10 mismatch samples | at most 5 | 23.2 | | | no |

The offset is analysed in "Sampler offset with mismatch". The aperture is still open at typical and slow, and lighter `xp` and `xn` nodes remain the lead (see "Sampler aperture"). No attempt on it was made in this round.

The common-mode checks of the old bench (`cm_low_ok`, `cm_high_ok`) are not in the present bench. The first attempt at copies with their reference at 0 and 0.3 V stopped on the same breakpoint fault as the clocks and was dropped before the clocks were fixed.
