# Sampler memory at the fast corner

At the fast corner the old `bench/sampler.sp` read a -2 mV decision after a +2 mV one as high. Two causes were found in scratch decks at fast with the pad, `heiss_vref` at code 31 and the opposite-edge sampler.

The first is in the sampler. When a sampler is reset, its pair drains `xp` and `xn` discharge through the reset switches and also through the latch PMOS on the side whose latch node is low, so the drain of the last winning side falls faster (1.55 V against 1.61 V, 50 ps into the reset). The other sampler of the pin resets exactly while this one integrates, and the difference couples through the pair's gate-drain capacitance onto both inputs. The pin recovers through 25 ohm within the window, while `inn` hangs on the ladder and its 1 pF, so the last decision of the other sampler appears as an input of about 1 mV.

The second is in the bench. The ±2 mV steps were placed around the operating-point level of `inn`, while the clocked samplers kick `inn` down by about 6 mV at each edge and recover over nanoseconds. The effective input was about -3.8 and +0.3 mV, so the history term was enough to flip the -2 mV decision.

The fix has two parts. Two NMOS equalisers (`XEQX` across `xp` and `xn`, `XEQA` across `an` and `ap`) are driven by the reset clock, so both drains and both latch nodes fall together whatever the last decision was. The bench now finds the sampler's own trip point with a loop on `q` first and then applies -2, -2, +2, +2, -2, +2, -2 mV around it, so that every order of two decisions is checked against the trip point and not against an offset that read centring removes anyway.

With both parts, `signoff sim signoff/heiss.toml sampler --corner NAME` gives `memory_ok = 1` at typical, slow and fast, with the worst 2 mV decision reaching `q` in 377, 473 and 300 ps. The equalisers add two gates to the internal `clkb` net only. The `clk` port still drives the same two inverters, so the clock load seen by the lane is unchanged.
