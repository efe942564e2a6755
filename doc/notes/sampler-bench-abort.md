# Sampler bench aborts on mismatch samples

The slow run of `signoff sim signoff/heiss.toml sampler --corner slow` (in `/work/runs/integ/sampler_slow`) lost its second mismatch sample at 17 ns with "Timestep too small ... node bs3#branch", so the offset row got no value. The same deck with seed 2 at slow, run again in a scratch folder, stopped at the same time.

Two changes were tried before the cause was found. Shaping each aperture step from a sine (`tanh(67 * (sin(...) - 0.309))`, which gives the same 0.4 ns width and 5.5 ps edges without the sawtooth of `floor()`) did not move the abort. Moving the timing loop's PWL corners off the level loop's corner at 17 ns did not move it either. Both were run at slow with seed 2.

The stimuli were then written as B-source tables, `pwl(time, ...)`, which set no breakpoints. The typical run (no mismatch) then stopped at 22.04 ns, and a dump of its last steps showed the pin of the centre aperture copy at -11 V. A B-source table extends its last segment beyond its last point, so the gains that end with a fall to 0 kept falling and drove the trip-point loops away. Every table now ends flat at 40 ns.

| Deck | Corner | Seed | Result | CPU |
|---|---|---|---|---|
| signoff deck as committed | slow | 2 | stops at 17.0 ns | 65 s to the stop |
| sine-shaped steps, PWL gains | slow | 2 | stops at 17.0 ns | 65 s |
| sine-shaped steps, timing corners moved | slow | 2 | stops at 17.0 ns | 59 s |
| B-source tables, open ends | typical | none | stops at 22.04 ns | 77 s |
| B-source tables ending flat | slow | 2 | runs to 30.6 ns, `offset_mv = 13.3` | 105 s |
| the same with `.option klu` | typical | none | runs to 30.6 ns, figures within 0.1 ps and 0.01 mV of the sparse solver's | 82 s |

The KLU solver was added to bring a run under 90 CPU-s. A scratch copy of the bench without the aperture copies, still with a PWL level gain, stopped at 17.0 ns on mismatch seed 5 at typical, so the abort at 17 ns belongs to the PWL breakpoints and not to the aperture sources. With the B-source tables `signoff sim signoff/heiss.toml sampler --corner typical --samples 10 -j 2` ran the nominal deck and all ten samples to the end (`/work/runs/sampler2/final_typ`), and `--corner slow,fast` ran both corners and the first two slow samples to the end (`/work/runs/sampler2/final_corners`, stopped after them). Slow sample 2, the one that had stopped, gave `offset_mv = 13.31`. The deck now also sets every figure to a failing value and prints the stop time when a transient ends before 30.5 ns, since a failed `meas` otherwise leaves 0 mV, which reads as a met offset. That check was added after the typical run and before the corner runs.

Which node the 17 ns breakpoint upset was not found. The abort went away once the deck had no PWL breakpoints, which is also what the clocks needed (see "Sampler items still open").
