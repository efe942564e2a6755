# deser8 timing

`heiss_deser8` turns the two sampler outputs into an 8-bit word every 4 ns. A two-stage Johnson counter on `clk` rising gives two 250 MHz phases in quadrature (`pa` and `pb`, with their complements), and each bit pair is taken on its own phase edge. The pair is `pe` (first bit) and `po` (second bit), which the word phase selects from the retimed `dr` stream and the `df` stream:

| Bits | Element | Changes |
|---|---|---|
| `q0 q1` | flip-flop on `pa` rising, then a latch open while `pb` is high | on `pb` rising |
| `q2 q3` | flip-flop on `pb` rising | on `pb` rising |
| `q4 q5` | flip-flop on `pa` falling | on `pa` falling |
| `q6 q7` | latch closing on `pb` falling | follow the pair while `pb` is high |

The word phase, the counter preset, `rclk`, reset and the present figures are described in "deser8 word phase". The latches that take `dr` and `df` run on a delayed copy of the strobe, as described in "deser8 lost bits behind a late sampler".

## First block

The first block retimed `dr` with a flip-flop on `clk` falling and fed it and `df` to the pair latches without a selector. It framed its words from the first `clk` rising edge after `rst` fell, and `rclk` was `pa` buffered, rising one clock after the last pair was taken. That framing gave whole words only when bit 0 of the burst arrived on the first strobe edge, so it was replaced by the word-phase preset.

Its input timing was worked out from the internal edge delays at each corner for sampler delays of 80 to 300 ps. The `dr` latch then had at least 220 ps of set-up and 530 ps of hold, and `df` at least 320 ps and 280 ps. The samplers turned out to change their outputs up to about 0.5 ns after the strobe edge, which that timing did not cover.

The first block's figures, from `bench/deser8.sp` as it then was (48 bits, 200 ps sampler delay):

| Figure | typical | slow | fast |
|---|---|---|---|
| `errors` / `bits` | 0 / 48 | 0 / 48 | 0 / 48 |
| `q_setup_ps` | 1391 | 1420 | 1376 |
| `q_hold_ps` | 1044 | 1073 | 1026 |
| `ivdd_ma` | 0.145 | 0.143 | 0.149 |
| `clk` rising to `rclk` rising (ps) | 335 | 441 | 266 |

Its input capacitance at the typical corner was 1.4 fF on `dr`, 1.6 fF on `df`, 3.2 fF on `clk` and `clkb`, and 4.9 fF on `rst`. In the present block a selected `df` drives about 10 fF by estimate.
