# Predriver tap edge short of the spacing on the series-enable driver

Each tap's output stage drives one tap input of `heiss_drv`, and the tap edge should be about as long as the spacing between taps at the codes that the lane uses (40 to 50 ps). On the series-enable driver the tap input is 26.0 fF at typical and does not follow the trim code. With the old 2.6/7.2 um output stage the 20-80 tap edge read 33 to 40 ps at typical and 27 to 35 ps at fast, while the spacing at the codes in the window was 41 to 47 ps at typical and 42 to 44 ps at fast. The edges were therefore 0.7 to 1.0 of the spacing at typical and 0.6 to 0.8 at fast, so each tap reached the driver with a sharper step than the 45 ps edges that `bench/drv.sp` assumes.

The output stage is now 2.2/6.1 um, which keeps the 2.8 PMOS to NMOS ratio of the old stage. The sequences moved by 1 to 4 ps, because the restoring stage sees a lighter gate, and the stagger rows hold at all three corners. Device count and topology are unchanged.

## Results

The runs are `signoff sim signoff/heiss.toml predrv --corner C`. The old stage ran on commit c52f9ac and the new one on commit a1a209e. Edges cover the codes whose sequences stay within 300 ps, as the bench prints them.

| Corner | Output stage | Tap edge (ps) | Codes in the window | Sequences at those codes (ps) | Largest step | Longest code within a UI |
|---|---|---|---|---|---|---|
| typical | 2.6/7.2 um | 33.3 to 39.6 | 2, 3 | 205 to 234 | 1.195 | 7 (433 to 446 ps) |
| typical | 2.2/6.1 um | 36.9 to 43.8 | 2, 3 | 204 to 232 | 1.195 | 7 (429 to 442 ps) |
| slow | 2.6/7.2 um | 43.4 to 48.8 | 0 | 221 to 231 | 1.173 | 5 (457 to 473 ps) |
| slow | 2.2/6.1 um | 48.4 to 54.7 | 0 | 220 to 229 | 1.171 | 5 (452 to 469 ps) |
| fast | 2.6/7.2 um | 27.0 to 34.5 | 5 | 214 to 221 | 1.198 | 7 (297 to 313 ps) |
| fast | 2.2/6.1 um | 29.5 to 38.4 | 5 | 212 to 220 | 1.197 | 7 (294 to 311 ps) |

`function_ok` is 1 and no measure failed at any of the six runs. The spacing at the in-window codes is 41 to 46 ps at every corner, so the new edge is 0.7 to 0.9 of it at fast, 0.8 to 1.1 at typical and 1.1 to 1.25 at slow. The edge grows by 1.4 to 1.6 from fast to slow, while the stagger code holds the spacing, so no single size makes the two equal at every corner.

The largest step is 1.195 to 1.197 at typical and fast, between codes 5 and 6 (the 2.4 fF plate added to the 8.1 fF plate). The plates were left as they are. Code 3 is the sum of the two smallest plates and falls short of an even step, so resizing the other plates moves the largest step between codes 5 to 6, 3 to 4 and 6 to 7 without bringing it much below 1.19.
