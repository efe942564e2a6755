# Drawn blocks not yet in the lane

The driver and the predriver are drawn (`layout/`), and `signoff/drv.toml` checks them on their own: DRC, LVS against the schematics less their wire estimates, capacitance extraction and the drawn tap sequence. `signoff/heiss.toml` still simulates both blocks from their schematics with the wire estimates, because the extracted views missed rows that the schematics meet, and the fixes did not all hold at once. The runs below were scratch branches on the tree of commit 2c08a09, which gave both blocks their `layout` keys in `signoff/heiss.toml`. None of their circuit changes is in the project.

## What failed on the extracted views

| Row or run | Extracted | Schematic | Cause found |
|---|---|---|---|
| `predriver_function` at slow | 0 | 1 | The minimum control buffers drive 129 to 146 fF of drawn bus on `wrb`, `sel5b` and `seldb`, and the shared tap gates about 88 to 105 fF where their buffer was sized for 75 fF. |
| `predriver_measures` at slow | 34 | 0 | Codes 0 to 2 only lost measures because the drawn latency of about 1 ns put the last bit's tap 5 edge after the run's 4 ns end. From code 3 up, tap 5 swallowed single-bit pulses. |
| `stagger_step` at slow | 1.233 | 1.174 | The code 1 to code 2 step of the pull-down rising sequence, measured on a single bit. |
| `pin_current_slope_fall` at slow | 1.233 | 1.185 | The drawn gate wire adds 17 to 19 fF to each tap's gate node, about doubling its load, so the pull-up gates fall in 260 to 277 ps and the pull-up legs still conduct while the pull-down taps engage. The rising slope also missed, at typical (1.224) and fast (1.253). |
| `zq_replica_tracking` at fast | 1.615% | 0.24% | The schematic writes multi-finger devices as total W with `nf`, while Magic writes one device a finger. The kit's wrapper computes its width-dependent threshold shift from the instance's W, so the two forms differ by up to 1.7% in impedance, and the ZQ replicas (schematic) no longer track the drawn driver. |
| Lane transients at slow | stop at the first step | run | With `tran 0.05p` and `uic` the first step failed ("trouble with node vpin_c#branch"). A 1 ps first step passed the same deck. The schematic lane deck passes with 0.05 ps. |
| Lane training at fast | stopped | runs | The ZQ trim fit met a point that ngspice printed twice at a breakpoint and one past the segment's end. Both are mended in `bench/zq_decks.py`. |

## Fixes tried

- Predriver: control pull-ups of 8 um with 2 um NMOS, odt and emph buffers of 1/2 and 0.6/1.2 um, tap input gates 1.6 times larger (1.5/2.4 um logic, 2/4.2 um first inverter, 6.4/14.4 um output), and the stagger runs to 4.5 ns. The function check and the measures then held at every corner on the extracted view, and the slow step read 1.186, but the step read 1.246 at typical and 1.210 at fast (code 5 to code 6).
- Driver: every tap buffer output stage doubled, pull-up gate resistors of 0.4 um and pull-down ones of 1.0 um, and the pull-up fixed legs graded from 23% to 15%. Every driver row held at every corner on the extracted view, but a 0.4 um `res_high_po_0p35` fails the kit's poly.1a rule. At 0.6 um, which passes DRC, the rising slope at fast read 1.2013.
- Netlist size: the parallel-device merge (note on the parallel device merge) brings the extracted blocks back to the schematic's instance counts, with figures equal to six digits.

## What is left

The drawn blocks enter the lane once the predriver's step holds at typical and fast, the driver's gate resistance can be drawn, the ZQ replicas are written finger by finger as the driver is drawn, and the lane's first step holds on the extracted view. The corner models and the stagger table must then be characterised on the extracted netlists as well (`model/cases.py` reads the schematics today).
