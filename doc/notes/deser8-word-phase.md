# deser8 word phase

## Failure

The first `heiss_deser8` framed its words from the first `clk` rising edge after `rst` fell, whatever the strobe path's delay, and showed each word on `pa` rising one clock after its last pair was taken. Strobe edge n (counted from the first toggling edge) samples bit n - 4 + k, where k = floor(D / 500 ps) and D is the delay from the pads' crossing to the sampler clock. Only at k = 4 did a word begin with bit 0 of the burst. At every other k the words straddled the burst, and the last of them waited for strobe edges past the one-cycle postamble that the DRAM never sends. A 16-bit burst gave two whole words only at k = 4.

## Fix

The block now takes a 3-bit word phase `wp`, loaded while `rst` is high. You set `wp` to k in binary:

| k | `wp2 wp1 wp0` | Edge of bit 0 | Bit 0 from | Counter preset `a`, `bb` | `rclk` rises on edges |
|---|---|---|---|---|---|
| 0 | 0 0 0 | 4 | `dr` | 1, 1 | 5, 13, 21 |
| 1 | 0 0 1 | 3 | `df` | 1, 1 | 5, 13, 21 |
| 2 | 0 1 0 | 2 | `dr` | 1, 0 | 3, 11, 19 |
| 3 | 0 1 1 | 1 | `df` | 1, 0 | 3, 11, 19 |
| 4 | 1 0 0 | 0 | `dr` | 0, 0 | 1, 9, 17 |

Codes 5 to 7 are not used. The first `rclk` rising edge after `rst` falls carries preamble samples, and the second and third carry bits 0 to 7 and 8 to 15 of the burst, with bit 0 in `q0`. `rclk` rises about 0.3 ns after each of these strobe edges at the typical corner. For k = 0 and 1, `rclk` is already high while `rst` is high and falls on edge 1, so its first rising edge after the release is still the preamble one.

Three changes make this work:

- `wp0` selects the pair order. For odd k the pair is `dfd` then `drr`, where `dfd` is `df` taken through three latches to the `clk` falling edge, one clock later than `drr`. The selector is a pair of static transmission gates.
- `wp1` and `wp2` preset the two-stage Johnson counter, so that `pa` first rises on `clk` rising edge 3 - floor(k/2), counted from 0. The preset needs `a = not wp2` and `bb = wp1 xnor wp2`.
- `rclk` is taken from the master latch of `a`, which rises on the `clk` falling edge after `pb` falls. That is half a clock earlier than `pa`, so the last word of a burst reaches `rclk` on edge 21 at k = 0 and 1, the last edge of the one-cycle postamble.

`rst` must fall while `clk` is low and static, as in the read preamble. Hold `wp` steady from at least 1 ns before `rst` falls. The preset passes four static gates, and the bench holds `wp` for the whole run.

## Results

`bench/deser8.sp` sends one isolated 16-bit burst to each of five deserialisers, one per k, with a 4 ns static preamble, two toggling cycles, 16 data edges and one postamble cycle. The sampler outputs change 300 ps after their strobe edge. A word is read on the first `rclk` rising edge after the strobe edge that samples its last bit, and a word without one counts as 8 wrong bits. A scratch copy with `wp` held at 0 for every k printed `burst_errors = 36` at the typical corner. Figures from `signoff sim signoff/heiss.toml deser8`:

| Corner | `burst_errors` | `burst_bits` | `rclk_setup_ps` | `rclk_hold_ps` |
|---|---|---|---|---|
| typical | 0 | 80 | 683.9 | 1596.9 |
| slow | 0 | 80 | 558.9 | 1629.4 |
| fast | 0 | 80 | 751.6 | 1569.8 |

The same deck at the crossed corners, in scratch copies that include the model headers (not run by signoff):

| Corner | `burst_errors` | `burst_bits` | `rclk_setup_ps` | `rclk_hold_ps` |
|---|---|---|---|---|
| slow_cold | 0 | 80 | 534.0 | 1632.1 |
| fast_hot_low | 0 | 80 | 725.3 | 1590.7 |

The setup margin is set by the last `dr` bit of a word (`q6` for even k, `q7` for odd k), which passes the delayed input latches. The hold margin is set by the next word, whose first bits reach `q0` to `q3`, `q6` and `q7` when `pb` rises. The block holds 342 MOS devices, up from 242.

The note "deser8 timing" describes the block before this change. Its reset and word alignment section and its figures no longer apply.
