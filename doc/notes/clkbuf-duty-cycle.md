# Clock buffer: duty cycle over corners

The typical duty cycle of `ck1g` was first set with the ratio of the input inverter (2.9/0.84 um). A scratch deck of the buffer with 20 fF on each output gave a `ck1g` high time of 473 ps at slow, 495 ps at typical and 508 ps at fast. The final multiplexer of the serialiser turns the high time straight into alternate UI widths, so `bench/ser8.sp` at slow showed every odd-UI crossing of `q` 29 ps late (`q_spread_ps` = 31).

The falling edge of the input inverter was the slow one at the slow corner, because it drives the first inverter, the pass gate and the first keeper pair. The input inverter is now 4.6/1.5 um and the typical duty cycle is trimmed with the next stage (1.8/0.84 um). The high time is 493.5, 501.4 and 509.5 ps at slow, typical and fast, and `q_spread_ps` in `bench/ser8.sp` is 8.9 at slow and 9.9 at fast.
