# Read centring judged words from the previous code

## Failure

The first `heiss_read_centring` waited 2 words on `rd_valid` after each code change and then checked the next 4. The read path holds about 3 words between the samplers and `rd_data`: the 8:16 stage pairs two `rclk` words, the FIFO's write pointer passes a two-flop synchroniser into `clk`, and the output register adds a clock. The first checked words were therefore sampled at the previous code. A code just inside the eye was judged with words from the failing code before it, so each delay sweep's window lost its first codes and its centre moved towards the late edge.

In a scratch SystemVerilog testbench (not in the tree) with a behavioural read eye 0.6 UI wide centred at 0.5 UI, `ui_codes` of 40 codes and `base_codes` of 64 codes, training with the 2-word wait picked delay code 33 (0.425 UI) and Vref 26, where the eye's centre is at code 36 (0.500 UI) and Vref 25. A wait of 1 extra word gave the same result.

## Fix

Each point now lets 5 words pass: 2 for the samplers and Vref to settle, and 3 for the words already in the read path. The same testbench picks code 36 and Vref 25 with 2 or 3 extra words, and 3 are kept to leave one word of margin for a later `rclk` phase. The wait costs 3 clocks a point, 576 clocks a training, so a run with a pull-up code near 24 now takes about 2400 clocks against the 3500 of `seq_timeout`.

The testbench models neither the link model nor a corner. The cocotb bench in `tests/logic/` closes the loop on the link model.
