# Parallel devices of the extracted netlists

Magic writes every finger of a multi-finger device, and every unit of a device that the schematic multiplies, as its own instance. The extracted driver holds 439 MOS instances against 252 on the schematic, and the extracted predriver 784 MOS and 270 MIM instances against 364 and 90. Every SKY130 MOS instance costs about 5.4 us a Newton iteration and 0.75 MB in ngspice whether it switches or not, so the lane, with three drivers and three predrivers, grew from about 3,300 to about 5,100 MOS instances and past its CPU and memory budget.

## Fix

`layout/merge_parallel.py` reads Magic's flat netlist of a block and writes one in which the devices that are exactly in parallel are one instance. `make extracted` runs `signoff extract signoff/drv.toml heiss_drv heiss_predrv` and the script, and writes `build/extracted/merged/CELL.spice`. The sign-off does not use it yet, because `signoff/heiss.toml` still simulates the two blocks from their schematics (see the note on the extracted view in the lane). Once the drawn blocks enter the lane, both cells get `extracted` on these netlists and `make signoff` builds them first.

| Device | Merged when | Written as |
|---|---|---|
| MOS | same model, gate, bulk, both diffusions (in either order), W, L and other parameters | one instance of one finger's W with `m=k mult=k`, and the mean of `ad`, `as`, `pd` and `ps` |
| MIM | same model, top plate, bottom plate, W and L | one instance with `m=k mult=k` |
| Wire capacitor | it joins the same two nets as another | one capacitor of their sum |
| Poly resistor | never | unchanged |

A device whose terminals differ in any way is never merged, and a line that the script cannot read stops it with the line number. The resistors stay apart because ngspice drops `m` on the kit's resistor wrappers. The fingers of a device alternate drain and source, so the script orders the two diffusions by net name and swaps `ad`/`as` and `pd`/`ps` with them. `mult=k` scales the kit's mismatch term as k separate units would, because the kit's wrappers divide it by the square root of `l*w*mult` and ignore `m` there. The junction terms are linear in area and perimeter, so the mean of the fingers' values times `m` gives their sum exactly.

The merged driver holds 252 MOS instances and the merged predriver 364 MOS and 90 MIM instances, as on the schematic. The wire capacitors are not reduced, because every one of them already joins its own pair of nets (1,351 in the driver, 1,639 in the predriver).

## Why not nf

The form with `nf=k` and W the sum of the fingers was not kept. The kit's `sky130_fd_pr__nfet_01v8` wrapper shifts the threshold by a term in `0.035*7/w` and sets `nrd` and `nrs` from `0.14/w`, both on the whole W and not on one finger's, so one device of k fingers is not the k devices that Magic extracted.

## Results

The figures below compare the same bench on Magic's netlists (a copy of `signoff/heiss.toml` without the `extracted` keys) and on the merged ones (`signoff sim signoff/heiss.toml BENCH --corner CORNER`), on commit ffead40. The CPU time is the user and system time of the whole `signoff sim`, extraction and LVS included.

| Bench | Corner | Magic's netlists | Merged netlists | Largest difference of a figure |
|---|---|---|---|---|
| `drv` | typical | 77.2 CPU-s | 47.9 CPU-s | 1e-5 in `peak_slope_ratio_rise` (1.22395 against 1.22396), every other figure equal |
| `drv` | slow | 82.7 CPU-s | 52.3 CPU-s | none, every figure equal |
| `predrv` | typical | 373.8 CPU-s | 195.9 CPU-s | 1 fs in a sequence or edge time, 0.001 ps in `rise_fall_spread_ps` and `pattern_spread_ps` |
| `predrv` | slow | 368.0 CPU-s | 176.6 CPU-s | 2 fs in a sequence or edge time, 0.002 ps in `longest_sequence_ps` and `rise_fall_spread_ps` |

Figures are compared at the six digits that the decks print. Every code, count, impedance, capacitance and ratio is equal, and so are the rows that the benches pass and fail (the predriver's function check and its failed measures, for one, fail on both netlists alike). The rail levels of the predriver's function check differ by 11 uV at most. The largest process of a `predrv` run peaked at 1.15 GB on Magic's netlists and at 0.64 GB on the merged ones, where the bench's own ngspice no longer sets the peak.

The `nf` form (`--form nf`) moved the driver at slow by up to 1.7%: `pu_ohm_code0` read 134.00 against 136.37 ohm, `pd_ohm_code0` 132.57 against 134.78 ohm and `pu_ohm_50` 49.25 against 49.64 ohm (same bench and commit, the `nf` netlists given through `extracted` in a scratch copy of `signoff/heiss.toml`).

## Sign-off of the drawn blocks

`signoff/drv.toml` keeps Magic's own netlists. Its `drawn` bench and its layout fault judge the layout as Magic extracts it, and `make extracted` takes that extraction from the same configuration. The merged netlists match the schematic in LVS (netgen reported a unique match for both cells in each `signoff sim` above).

`signoff run signoff/drv.toml -j 1` on commit 4770dce ended SIGNOFF PASS, with the drawn sequence at 244.0 ps at typical (code 3), 240.0 ps at slow (code 0) and 211.7 ps at fast (code 5), as before the merge.
