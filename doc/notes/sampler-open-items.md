# Sampler and Vref items still open

`bench/sampler.sp` with the reworked sampler and a real `heiss_vref` at code 31 decides +-2 mV and the common-mode checks at the typical and slow corners. At the fast corner the -2 mV decision that follows a +2 mV decision reads high, while the first -2 mV and the +2 mV decisions are right, so the error depends on the previous decision. The likely cause is charge left on the pair drains or the latch nodes from the previous cycle, and the reset switches (1 um) are the first thing to enlarge. This is open.

The aperture (spread of the 10 % to 90 % crossing times of a 40 mV step with 20 ps edges, taken through the 25 ohm source and the pad) is 42 ps at typical, 62 ps at slow and 36 ps at fast, against 30 ps. `bench/vref.sp` gives 34.6 ns of settling at typical and 34.7 ns at slow against 20 ns, and 5.6 mV of kickback ripple against one 3.1 mV step. A larger filter lowers the ripple and lengthens the settling, so the two cannot both be met with this ladder and the present residual kickback.
