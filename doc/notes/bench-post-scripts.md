# Block bench figures computed outside ngspice

The delay line, strobe generator, predriver and driver benches used to reduce their measures to figures inside the `.control` block, where no test could reach the arithmetic. Each of these decks now prints its raw measures into the run folder, and a post script in `bench/` computes the figures with functions of `model/measure.py` that have known-answer tests.

| Deck | Record | Post script | Figures |
|---|---|---|---|
| `bench/delay.sp` | `delay_codes.txt`: rising and falling delay and lost measures of each code | `bench/delay_post.py` | `range_ps`, `max_step_ps`, `min_step_ps`, `duty_error_ps` |
| `bench/dqsgen.sp` | `dqsgen_outputs.txt`: VDD and the four generator outputs | `bench/dqsgen_post.py` | `runt_pulses`, `pulses` |
| `bench/predrv.sp` | `predrv_codes.txt`: tap 0 and tap 5 crossings and the 20-80% tap edges of each code | `bench/predrv_post.py` | `window_codes`, `codes_within_ui`, `max_step_ratio`, `failed_measures` |
| `bench/drv.sp` | `drv_shares.txt` and `drv_pin_current.txt`: the four share currents and the pin current | `bench/drv_post.py` | `pu_tap5_share_pct`, `pd_tap5_share_pct`, `peak_slope_ratio_rise`, `peak_slope_ratio_fall` |

A record is printed with `print` (one `name = number` a line) or `wrdata`. A missing file, a missing or extra value, a line of another form or a value that is not a finite number makes the post script exit with 1 and print no figure. A crossing or edge that the deck did not find is written as -1.

## Holes in the old arithmetic

- `bench/drv.sp` left a slope ratio at 0 when its edge was not found, a value that meets the row's limit of 1.2. The post script refuses such an edge.
- `bench/predrv.sp` started `max_step_ratio` at 1, so with fewer than two consecutive codes within one UI it printed 1 and met the row. The post script refuses that case.
- `failed_measures` of `bench/predrv.sp` left out every isolated tap 5 crossing, so a code that fits one UI could lose its isolated pulse unnoticed. It now counts those of every code whose settled sequences fit one UI, and only the codes that are too slow for one UI are left out.
- The runt search of `bench/dqsgen.sp` looked for each crossing at least 5 ps after the one before, so two crossings closer than that were counted as one. The post script counts every crossing.

## Agreement with the old decks

`meas` keeps seven significant digits of its result, and the old slope ratio was taken from those rounded times and peak slope. The post script works on the full samples of the pin current, so `peak_slope_ratio_fall` reads 1.167 (1.167004) in `signoff sim signoff/heiss.toml drv --corner typical` where the old deck printed 1.16701 (1.167005 from the same samples through `meas`). The delay and predriver records come from `meas` in both versions and the strobe generator's figures are counts, so those figures agree in every printed digit at typical. The records are printed with 12 digits, more than `meas` keeps, so that the post scripts see every digit of a measure.
