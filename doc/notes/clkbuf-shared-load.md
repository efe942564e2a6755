# Clock buffer: 1 GHz phase on the shared load

One `heiss_clkbuf` now drives the DQ serialiser and both strobe generators. Its `ck1g` and `ck1gb` each carry the serialiser's 1 GHz stage, two `heiss_dqsgen` copies (one with the clocks swapped, so the two nets see the same load) and about 100 um of route to the strobe pair, estimated at 15 fF. That is about 75 fF on each net, where the cell was sized for 40 fF.

On that load the original cell kept its duty cycle (the `ck1g` high time was within 3.1 ps of 500 ps at typical and slow in scratch runs of `bench/dqsgen.sp`), but its edges slowed to 67 ps at typical and 79 to 95 ps at slow, and its true and complement outputs no longer crossed together. At slow `ck1g` rose 12.3 ps after `ck1gb` fell, and the serialiser's crossing spread grew from 9.6 to 13.8 ps. The cause inside the cell was not isolated further. Scaling the last two stages to the load restored the crossing.

The 1 GHz phase now uses `heiss_clkbuf_split_1g`, the same cell with its output stage 1.75 times as wide (11.4/3.5 um) and the stage before it 1.5 times as wide (4.5/1.5 um). The 250 MHz and 500 MHz phases keep the 40 fF cell.

## Figures

Scratch decks of `bench/ser8.sp` at each corner. "Alone" is the unchanged bench (the serialiser alone on the original cell). "Shared" adds both strobe generators, their 11 fF output loads and the 15 fF route on each clock net to the same bench. `ck1g_skew_ps` is `ck1g` rising against `ck1gb` falling.

| Figure | typical | slow | fast | slow_cold | fast_hot_low |
|---|---|---|---|---|---|
| q_spread_ps, alone | 1.4 | 9.6 | 5.1 | 9.7 | 8.0 |
| q_spread_ps, shared, original cell | 3.9 | 13.8 | 6.6 | 9.4 | 11.4 |
| q_spread_ps, shared, new cell | 2.0 | 10.2 | 5.6 | 7.8 | 8.2 |
| ck1g_skew_ps, alone | 0.9 | 1.0 | 0.0 | 6.1 | -4.4 |
| ck1g_skew_ps, shared, original cell | -4.4 | -12.3 | -1.8 | 9.0 | -13.5 |
| ck1g_skew_ps, shared, new cell | 1.5 | -2.5 | 1.7 | 10.1 | -4.0 |
| latency_ns, alone | 3.754 | 3.829 | 3.702 | 3.821 | 3.747 |
| latency_ns, shared, original cell | 3.805 | 3.893 | 3.743 | 3.888 | 3.796 |
| latency_ns, shared, new cell | 3.786 | 3.867 | 3.727 | 3.860 | 3.778 |
| errors, shared, new cell | 0 | 0 | 0 | 0 | 0 |

The edges of `ck1g` on the shared load, from `bench/dqsgen.sp` with the new cell (20-80%, scratch decks):

| Figure | typical | slow | fast | slow_cold | fast_hot_low |
|---|---|---|---|---|---|
| ck_rise_ps | 41.3 | 50.6 | 34.0 | 50.6 | 41.8 |
| ck_fall_ps | 43.7 | 58.6 | 35.0 | 45.8 | 47.4 |
| ck_duty_ps | -0.7 | -5.0 | 3.3 | -2.7 | 2.2 |
| ck_skew_ps | 2.9 | -0.9 | 3.0 | 11.8 | -3.0 |

`ck_duty_ps` is the `ck1g` high time less 500 ps and `ck_skew_ps` is `ck1g` rising against `ck1gb` falling, both on the shared load.

The one figure that the new cell does not improve is the crossing at slow_cold, where `ck1g` rises 10.1 ps after `ck1gb` falls (9.0 ps with the original cell on the same load, 6.1 ps for the serialiser alone). The serialiser's crossing spread there is still the smallest of the three (7.8 ps).
