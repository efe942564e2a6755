# Sampler items still open

`bench/sampler.sp` runs one transient of 30.6 ns. A loop on `q` moves the pin level until the sampler's decisions split, and the mean of `inp` minus `inn` over the last four cycles is `offset_mv`. The loop then freezes, and a -2, -2, +2, +2, -2, +2, -2 mV pattern around the trip point gives `memory_ok` and `resolve_ps_2mv`, followed by +20 and -20 mV for `clk_to_q_ps_20mv`. `kickback_mv` is the peak-to-peak of `inn` over the same four cycles, with both samplers clocking on `heiss_vref` at code 31. Three copies on 25 ohm give `aperture_ps` (see "Sampler aperture"). The clocks are shaped from a sine because pulse sources stopped long transients on two breakpoints one rounding step apart.

These figures are from `signoff sim signoff/heiss.toml sampler --corner NAME` on the sampler with reset equalisers:

| Figure | Budget | typical | slow | fast | Met |
|---|---|---|---|---|---|
| `memory_ok` | 1 | 1 | 1 | 1 | yes |
| `resolve_ps_2mv` | at most 500 | 377.0 | 472.9 | 299.9 | yes |
| `clk_to_q_ps_20mv` | | 324.7 | 410.1 | 258.8 | |
| `aperture_ps` | at most 30 | 34.4 | 33.6 | 27.9 | no at typical and slow |
| `kickback_mv` (peak to peak on `inn`) | below 3.1 | 2.0 | 3.7 | 2.6 | no at slow |
| `offset_mv`, corner run | | -1.59 | -0.46 | -1.57 | |
| `offset_mv`, 3 sigma of mismatch samples | at most 5 | not run | | | no result |

The offset with mismatch was not simulated, because no `--samples` run was made. The Pelgrom estimate for the 24 x 0.2 um pair is still 11.6 mV at 3 sigma (see "Sampler kickback neutralisation and the offset trade"), and a mismatch run is the next step. Note that `bench/sampler.sp` includes whatever `heiss_vref` is in the tree, so its kickback figure moves with the ladder.

The common-mode checks of the old bench (`cm_low_ok`, `cm_high_ok`) are not in the present bench. The first attempt at copies with their reference at 0 and 0.3 V stopped on the same breakpoint fault as the clocks and was dropped before the clocks were fixed.
