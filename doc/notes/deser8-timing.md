# deser8 timing

`heiss_deser8` turns the two sampler outputs into an 8-bit word every 4 ns. The `dr` stream is retimed by a flip-flop on `clk` falling. A two-stage Johnson counter on `clk` rising gives two 250 MHz phases in quadrature (`pa` and `pb`, with their complements), and each pair of bits is taken on its own phase edge:

| Bits | Element | Changes |
|---|---|---|
| `q0 q1` | flip-flop on `pa` rising, then a latch open while `pb` is high | on `pb` rising |
| `q2 q3` | flip-flop on `pb` rising | on `pb` rising |
| `q4 q5` | flip-flop on `pa` falling | on `pa` falling |
| `q6 q7` | latch closing on `pb` falling | follow the data while `pb` is high |

`rclk` is `pa` buffered, so it rises one clock after the last bit pair is taken. Every `q` is stable from at least 1.27 ns before to 1.02 ns after `rclk` rises, at all three corners with sampler delays from 80 to 300 ps. Those limits come from copies of `bench/deser8.sp` with the sampler delay set to 80 and 300 ps, which also gave no errors.

## Reset and word alignment

While `rst` is high the counter holds `pa` low and `pb` high, and `rclk` is low. `rst` must fall while `clk` is low and static. The first `rclk` rising edge after the release follows the second `clk` rising edge and carries no word. The second `rclk` rising edge presents the first word, whose `q0` is the `dr` sample of the first `clk` rising edge after the release:

| Output | Sample |
|---|---|
| `q0`, `q2`, `q4`, `q6` | `dr` of `clk` rising edges 4w+1, 4w+2, 4w+3, 4w+4 |
| `q1`, `q3`, `q5`, `q7` | `df` of the `clkb` rising edges that follow them |

Word w (from 0) is presented on the `rclk` rising edge that follows `clk` rising edge 4w+6, about 0.33 ns after it at the typical corner.

## Input timing

| Input | Taken at | Margin at 80 to 300 ps sampler delay |
|---|---|---|
| `dr` | `clk` falling plus 24 to 41 ps | at least 220 ps set-up and 530 ps hold |
| `df` | `clk` rising plus 190 to 400 ps, behind a 66 to 103 ps buffer | at least 320 ps set-up and 280 ps hold |

The margins run from the data edge to the clock edge that closes the latch, before the latch's own set-up and hold. They were worked out from the internal edge delays measured at each corner, with the earliest sampler output at 80 ps and the latest at 300 ps.

## Figures

| Figure | typical | slow | fast |
|---|---|---|---|
| `errors` / `bits` | 0 / 48 | 0 / 48 | 0 / 48 |
| `q_setup_ps` | 1391 | 1420 | 1376 |
| `q_hold_ps` | 1044 | 1073 | 1026 |
| `ivdd_ma` | 0.145 | 0.143 | 0.149 |
| `clk` rising to `rclk` rising (ps) | 335 | 441 | 266 |

The figures come from `bench/deser8.sp` with 200 ps sampler delay. Input capacitance at the typical corner is 1.4 fF on `dr`, 1.6 fF on `df`, 3.2 fF on `clk` and `clkb`, and 4.9 fF on `rst`. The bench loads each `q` with 5 fF and `rclk` with 20 fF.
