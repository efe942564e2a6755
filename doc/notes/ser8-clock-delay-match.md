# Serialiser: clock buffer delays not matched between phases

The first clock buffer used a smaller split cell for the 250 MHz and 500 MHz phases than for the 1 GHz phase. At the slow corner `ck500` then fell 390 ps after `ph500`, while `ck1g` rose 260 ps after `ph1g`. The 500 MHz stage output reached the 1 GHz latch about 130 ps later than intended, so the latch output was still moving when the output multiplexer selected it. `bench/ser8.sp` at slow counted no bit errors, but the `q` crossings moved with the data by up to 65 ps (`q_spread_ps` = 65).

All three phases now use the same split cell, so their delays match at every corner and the coincident rising edges of the bench phases stay coincident at the clock outputs. `q_spread_ps` at slow fell to 31 ps, and the rest was the duty cycle of `ck1g` (see the clock buffer duty-cycle note).
