# Sampler decks without the model-binning setting

The first scratch decks for `heiss_sampler` ran without a `.spiceinit`. Without `set ngbehavior=hsa` ngspice picks the kit's model bin from the total width while the device is built from the finger width, so every multi-finger device was wrong at the slow and fast corners. The run folder now holds a `.spiceinit` with `set num_threads=1`, `set ng_nomodcheck`, `set norefvalue` and `set ngbehavior=hsa`, which is what the sign-off tool uses.

With that setting the first cut was measured again on its own bench (ideal reference behind 2 kohm and 4 pF) before anything was changed. The setting alone did not fix it:

| Figure | typical | slow | fast |
|---|---|---|---|
| resolve_ps_2mv | 364 | 1000 (wrong) | 1000 (wrong) |
| clk_to_q_ps_20mv | 304 | 1000 (wrong) | 239 |
| cm_low_ok, cm_high_ok | 0, 0 | 0, 0 | 0, 0 |
| aperture_ps | 91 | 216 | 69 |
| kickback_mv | 18.3 | 21.0 | 20.9 |

The sampler was therefore reworked for kickback and speed, as described in the neutralisation note.
