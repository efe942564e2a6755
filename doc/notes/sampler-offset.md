# Sampler offset with mismatch

The sampler misses its offset budget of 5 mV at 3 sigma by about a factor of four, and the latch, not the input pair, carries most of it. With the committed sizes (pair 24 x 0.2 um, latch PMOS 4 x 0.15 um, latch NMOS 2 x 0.15 um) `signoff sim signoff/heiss.toml sampler --corner typical --samples 10` gives the figures below.

| Figure | Value |
|---|---|
| `offset_mv`, samples 1 to 10 | 2.35, 10.60, 15.75, -0.87, -8.89, 2.98, -2.70, -3.75, 0.30, -4.82 |
| Mean, sigma | 1.09 mV, 7.36 mV |
| Row figure (3 sigma) | 23.2 mV |
| `offset_mv`, nominal run | -1.59 |

The run is in `/work/runs/sampler2/final_typ`. Every sample ran to the end, and `resolve_ps_2mv` (377.6 to 386.6 ps), `kickback_mv` (1.81 to 1.95 mV) and `memory_ok` (1) held in every sample.

## Where the offset comes from

The kit's models draw one threshold shift for each device, with a sigma of 5.86 mV um / sqrt(W L) for `pfet_01v8` and 3.36 mV um / sqrt(W L) for `nfet_01v8`. The NMOS figure is then scaled by the model's short-channel factors, which come to 1.83 for a 2 x 0.15 um device. The differences that follow for each pair of devices are listed here.

| Pair | Size | Threshold difference, sigma |
|---|---|---|
| Input (`XINP`, `XINN`) | 24 x 0.2 um | 3.8 mV |
| Latch PMOS (`XLP1`, `XLP2`) | 4 x 0.15 um | 10.7 mV |
| Latch NMOS (`XLN1`, `XLN2`) | 2 x 0.15 um | 15.9 mV |

The input pair alone would give 11.3 mV at 3 sigma. The measured spread is about 7 mV sigma, so the latch adds about 6 mV sigma after the gain of the integration phase. A budget of 5 mV at 3 sigma (1.7 mV sigma) would need about 48 um2 per input device and a latch share four times smaller, which means about 16 times the latch area. The latch nodes would then be several times heavier, while the slowest 2 mV decision at slow already takes 468 of its 500 ps.

## Attempts

Attempt 1 doubled the width of both latch pairs (PMOS 8 x 0.15 um with the shared diffusion on `xp` and `xn`, NMOS 4 x 0.15 um), made the pair 48 x 0.3 um (14.4 um2) with 32 x 0.3 um neutralising dummies, and raised the tail to 24 um. The run was stopped after the nominal run and three samples, since aperture and kickback had already failed.

| Figure | Committed sizes | Attempt 1 |
|---|---|---|
| `offset_mv`, samples 1, 2, 3 | 2.35, 10.60, 15.75 | 2.74, 6.89, 10.91 |
| `aperture_ps`, nominal | 34.4 | 59.7 |
| `kickback_mv`, nominal | 1.88 | 3.40 (samples 4.5 to 4.7) |
| `resolve_ps_2mv`, nominal | 376.8 | 400.1 |

The command was `signoff sim signoff/heiss.toml sampler --corner typical --samples 10 -j 2 --out /work/runs/sampler2/att1_typ`. The offsets fell by about a third on the same draws, which is what halving the latch mismatch predicts, while the pair's gate capacitance behind 25 ohm and its heavier drains doubled the aperture, and the larger pair pushed the Vref line past 1 LSB. The committed sizes were therefore kept. No second or third attempt was run, because every step towards the budget costs aperture and kickback in the same way.

## Offset trim

A per-sampler trim is the cheaper route. A small current DAC on the pair drains (binary PMOS legs from `tail` into `xp` or `xn`, a sign bit and 5 bits of about 1 mV) covers ±31 mV, which is more than 4 sigma of the present spread. It would cost the following:

- 6 register bits for each sampler, 96 for the byte's 16 samplers.
- Switched drain capacitance on `xp` and `xn` (estimated at 1 to 2 fF each), which adds to the aperture.
- A training step that holds the pin at the Vref level and runs a binary search over the 6 bits with 16 decisions at each step, for all samplers at once.

The impedance calibration does not need the trim, because it already cancels the offset by swapping the sampler's inputs.
