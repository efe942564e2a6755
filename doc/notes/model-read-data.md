# Model read side and its data

`model/link.py` builds the read link bit by bit from one corner's case file. The pad voltage is the sum of the read pulse responses of the DRAM's PRBS7 bits, each scaled to VDDQ. The pulse response comes from the `.ac` transfer of the DRAM model, the channel, the pad and a 50 ohm termination, inverted as `model/channel.py` does for the channel alone, with the DRAM's 80 ps edges. Strobe edge n (counted from the first toggling edge) is placed at the pads' crossing of the toggling strobe plus the strobe path's rising or falling delay at the chosen code, and the sampler decides there. A bit is wrong unless the pad voltage, less Vref and the sampler's offset, clears the sampler's 2 mV resolution on the right side over the whole aperture.

## Sources

Every parameter comes from one deck of `bench/train_blocks.py` at the corner, run at most two at a time.

| Section | Deck | Contents |
|---|---|---|
| `trim` | `zq_decks.characterise_trim` | driver impedances, ZQ pin and internal node voltages, divider, trip voltages straight and swapped |
| `trim_at_vddq` | the same at 0.30, 0.35 and 0.40 V (fast only) | as `trim` |
| `vref_v` | `lane_sweeps.sweep_vref` | Vref of every code |
| `strobe` | `lane_sweeps.sweep_strobe` at the coarse codes, unwrapped | rising and falling delay from the pads' crossing to the sampler clock |
| `read` | `sweep_read_transfer` | pad voltage per volt of the DRAM source, 20 MHz to 20 GHz |
| `sampler` | `sweep_sampler` | offset at VDDQ/4, aperture and its centre after the clock's mid crossing |
| `stagger` | `lane_sweeps.sweep_stagger` | see the note on the stagger table |
| `write` | `bench/train_write.py` | see the write model's notes; each training run measures it at its trained codes, and the committed case files leave it out |

The ZQ compare is `zq_pin_v` (select 0) or `node_v` (select 1) against the trip voltage, above `trip_v_straight` with the inputs straight and below `trip_v_swapped` with them swapped.

## Strobe path registers

`ui_codes` and `base_codes` come from a straight-line fit of the rising delay in UI against the code, rounded to 12.4 fixed point. The logic's word phase k is the whole part of the fitted delay, while the deserialiser's true k is the whole part of the measured one. They can differ only for a code whose measured delay lies within the fit error of a whole UI. Centring puts the chosen code in the middle of a passing window, and the windows' centres lie 0.43 UI or more from a whole UI at every corner (the eye is centred about 0.5 UI after the crossing, less the aperture centre), against a fit error of at most 0.011 UI. A window cut by a range end can centre nearer a whole UI (0.16 to 0.20 UI in these runs), which is still about 15 times the fit error.

| Corner | Delay at code 0 | Delay at code 63 | `ui_codes` | `base_codes` | Fit error | Duty error per edge |
|---|---|---|---|---|---|---|
| typical | 1179 ps | 2153 ps | 32.1875 | 75.8125 | 0.0063 UI | 8.8 ps |
| slow | 1584 ps | 3081 ps | 21.0 | 66.3125 | 0.0109 UI | 39.6 ps |
| fast | 892 ps | 1510 ps | 50.5625 | 90.0625 | 0.0072 UI | 0.2 ps |

The duty error is half the largest difference between the rising and falling delays over the codes. At slow it grows with the code to 79 ps at code 63, against 10 ps per edge in the plan's read budget. The rising delays match the lane's picks in CI (code 5 with k = 2 at typical, 29 with k = 4 at slow, 37 with k = 2 at fast).

## Read margin

`read_margin_ui` takes the read eye's timing width at its best Vref for a point sampler, then takes away the aperture, twice the duty error, twice half the largest delay step, 20 ps of rail jitter and 2 Q times 2 ps rms of random jitter (Q = 7.03 at 1e-12). Rail jitter and random jitter are the plan's budget values, because the model does not simulate the rails on the read.

| Corner | Eye width | Best Vref code | Aperture | Margin at 1e-12 |
|---|---|---|---|---|
| typical | 0.876 UI | 30 | 41.0 ps | 0.631 UI |
| slow | 0.876 UI | 31 | 48.6 ps | 0.476 UI |
| fast | 0.872 UI | 30 | 35.7 ps | 0.683 UI |

The eye width is almost the same at every corner because the read channel, pad and termination are bench models without a corner, so the corners differ only in the strobe path and the sampler. The pull-down that terminates the pad in the product is modelled as 50 ohm.

## ZQ compare

The compare takes the trip voltages as measured, so a trip that is not mirrored about the divider between straight and swapped stays in the trained code. With the ZQ deck's data both trips lie above the divider, by 4.11 and 6.05 mV at typical, 2.23 and 3.20 mV at slow, and 6.42 mV each at fast. A search as the logic runs it (from code 0, straight then swapped, pull-down against the trained pull-up) on the model gives these codes:

| Corner | Pull-up straight, swapped | Mean | Pull-up | Pull-down straight, swapped | Pull-down |
|---|---|---|---|---|---|
| typical | 23, 24 | rounded up | 24 (47.2 ohm) | 23, 23 | 23 (48.2 ohm) |
| typical | 23, 24 | rounded down | 23 (48.3 ohm) | 22, 21 | 21 (50.6 ohm) |
| slow | 42, 42 | | 42 (48.4 ohm) | 41, 41 | 41 (49.2 ohm) |
| fast | 7, 7 | | 7 (48.5 ohm) | 6, 6 | 6 (50.2 ohm) |

At typical a mean rounded up leaves the pull-up outside 50 ohm ± 4%, so how the logic rounds the mean matters. At every corner the common part of the two trips (5.1 mV at typical) is what pulls the codes strong, and the swap can't remove it.

At fast with VDDQ at 0.30 V the ZQ pin already sits at 159.5 mV at code 0, above both trips (157.3 mV), so the pull-up search leaves through the code-0 end. At 0.35 V code 0 gives 182.1 mV against trips of 181.3 and 182.2 mV, so the straight search leaves through the code-0 end there too, and this is about the first VDDQ at which code 0 passes the target. At 0.40 V code 0 gives 203.1 mV, below both trips (208.1 mV), and the search runs normally.

## Status of these runs

The figures are from scratch runs of `characterise` with the scratch model headers (seed 1), in which each deck was run once and reused while the trim data was swapped in. The trim sections at typical, slow and fast are the ZQ deck's own runs of `zq_decks.characterise_trim`, and the fast case's sections at 0.30, 0.35 and 0.40 V are runs of the same function at those supplies. The case files were assembled from these runs by `add_stagger_table` and `write_cases` of `model/cases.py`, and the write sections come from `bench/train_write.py` at the same codes. `model/cases.py` itself was not run from end to end, because the ZQ deck landed late and costs about 10 CPU-min a supply.

A corner costs more than the aim of 3 CPU-min. At slow the block decks took 359 CPU-s, of which the stagger sweep took 259 CPU-s and the strobe sweep 58 CPU-s, and the ZQ deck adds about 510 to 590 CPU-s at every supply. At fast the stagger sweep took 429 CPU-s on a loaded machine.

The trip shift has since been traced to the divider's shorter switch path and fixed in the block (see the note on the ZQ trip shift), so the trips now lie within 1 mV of the divider at every corner. The training bench characterises the block afresh in every run, so its codes follow the fixed block. The committed case files in `tests/cases/` still hold the trips above, and the figures in this note are from them.
