# Sampler aperture

The aperture is measured on three copies of the sampler driven through 25 ohm without the pad, each with a 40 mV step (5.5 ps from 10% to 90%) at an offset of +16, 0 and -16 mV from the copy's own trip point. A loop on each copy moves the step until the decisions split, and the aperture is the spread between the +16 and -16 mV step times, which is the 10% to 90% width of the sampling function. The earlier figure (42 ps at typical) was taken through the pad with 20 ps edges, and an ideal sampler reads about 16 ps on that bench from the edge alone and about 20 ps more from the pad's RC, which belongs to the channel in the link model.

| Attempt | typical | slow | fast | Kickback, typical | Deck |
|---|---|---|---|---|---|
| Reset equalisers, tail 16 um | 34.4 ps | 33.6 ps | 27.9 ps | 2.0 mV | `signoff sim signoff/heiss.toml sampler --corner NAME` |
| Tail 32 um (scratch copy of `bench/sampler.sp`) | 28.7 ps | 32.2 ps | not run | 15.0 mV | scratch, `/work/runs` copy with the corner header |

The wider tail shortens the integration but doubles the charge that the pair pulls from `inn`, and it moved the systematic offset to -6.7 mV at typical, so it was not kept. The aperture still misses 30 ps at typical and slow after two recorded attempts. The next step is to lighten `xp` and `xn` (the reset switches and the latch PMOS sources) rather than to raise the tail current.
