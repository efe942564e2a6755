# Sampler and Vref items still open

`bench/sampler.sp` with the reworked sampler and a real `heiss_vref` at code 31 decides +-2 mV and passes both common-mode checks at the typical and slow corners. At the fast corner the -2 mV decision that follows a +2 mV decision reads high, while the first -2 mV and the +2 mV decisions are right, so the error depends on the previous decision. The likely cause is charge left on the pair drains or the latch nodes from the previous cycle, and the reset switches (1 um) are the first thing to enlarge. This is open.

A scratch copy of `bench/sampler.sp` at typical (the corner's model header, `ip/heiss_pad.sp`, `ip/heiss_vref.sp` and `ip/heiss_sampler.sp` included) and one of `bench/vref.sp` at typical gave these figures against the budgets:

| Figure | Budget | typical | Met |
|---|---|---|---|
| `resolve_ps_2mv` | right, within 500 ps | 316.2 | yes |
| `clk_to_q_ps_20mv` | | 269.4 | |
| `cm_low_ok`, `cm_high_ok` | 1 | 1, 1 | yes |
| `aperture_ps` | at most 30 | 42.2 | no |
| `kickback_mv` on `inn` | below 1 LSB (3.1 mV) | 3.16 | no, by 0.06 mV |
| offset, 3 sigma | at most 5 mV | not simulated | no, by estimate |
| `settle_ns` (`bench/vref.sp`) | within 20 | 34.57 | no |
| `vref_ripple_mv` (`bench/vref.sp`) | below 1 LSB (3.1 mV) | 5.55 | no |

The aperture is the spread of the 10% to 90% crossing times of a 40 mV step with 20 ps edges, taken through the 25 ohm source and the pad. Earlier runs of the same deck on the same sampler gave 62 ps at slow and 36 ps at fast, and `bench/vref.sp` gave 34.7 ns of settling at slow. The offset was not simulated, and the Pelgrom estimate of 11.6 mV at 3 sigma misses (see "Sampler kickback neutralisation and the offset trade"). The settling figure is set by the ripple, not by the ladder's RC settling (see "Vref settling and ripple"). A larger filter lowers the ripple and lengthens the settling, so the two cannot both be met with this ladder and the present residual kickback.

The crossed corners miss more, including wrong 2 mV decisions at slow_cold and ff_passives_high (see "Crossed corners of the clock, serialiser, delay, sampler, Vref and supply blocks").
