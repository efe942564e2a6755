# Sampler kickback neutralisation and the offset trade

The first cut's 64 x 0.5 um input pair carried about 280 fF of gate and pushed about 70 fC into each input at every rising clock edge, which the Vref filter could not absorb. The input pair is now 24 x 0.2 um (6 fingers), and the tail is 16 um. Each input also drives a dummy PMOS channel (16 x 0.2 um) whose source and drain are tied to a clock inverter output that falls when the tail rises. The dummy's channel disappears at the same edge at which the pair's channel forms, so most of the charge that the pair pulls from the input is returned by the dummy. The dummy is smaller than the pair because its source and drain swing the whole 1.8 V, while the pair's source swings less. In a scratch deck at the typical corner with both samplers on the Vref, the ripple on `inn` was 6.8 mV peak to peak with a 24 um dummy, 5.6 mV with 20 um and 5.2 mV with 16 um. The residue is a timing difference, because the dummy switches at once while the pair's channel forms over the 200 ps in which the latch resolves.

The smaller pair costs offset. With 4.8 um2 per input device and the matching coefficient that the first cut was sized with (8.5 mV um for the pair difference), the Pelgrom estimate is 3.9 mV sigma, or 11.6 mV at 3 sigma, against the 5 mV budget. This trade was made because the larger pair could not be made to decide at the slow and fast corners behind a real reference. The impedance calibration cancels the offset by swapping the inputs, and read centring places Vref in the eye, so the read rows tolerate it.

The first decision after the clocks start is not representative, because the Vref filter has not yet reached its periodic state. Scratch scans at all three corners read -2 mV as high on the first edge and correctly on every later edge. `bench/sampler.sp` therefore lets two clock edges pass before the first checked decision.

## Present figures

A scratch copy of `bench/sampler.sp` at typical (the corner's model header, `ip/heiss_pad.sp`, `ip/heiss_vref.sp` and `ip/heiss_sampler.sp` included) gave `kickback_mv = 3.16`, the largest move of `inn` from its DC level with both samplers clocking on the ladder at code 31 (5.1 mV peak to peak in the same run). A scratch copy of `bench/vref.sp` at typical gave 5.55 mV peak to peak on `vref` at code 63 (see "Vref settling and ripple"). The budget is 1 LSB (3.1 mV at 0.5 V), so both miss, the sampler bench's figure by 0.06 mV and the Vref ripple by 2.4 mV.

The offset was not simulated, since no mismatch run was made. The Pelgrom estimate above (11.6 mV at 3 sigma) misses the 5 mV budget.
