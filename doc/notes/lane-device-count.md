# Lane device count

The lane's cost is set by its device count, because every SKY130 MOS device costs
about 5.4 us a Newton iteration whether it switches or not, and every
`res_xhigh_po_0p35` about 21 us. Before each transient the lane logs the MOS devices,
`xhigh_po` and other resistors of every block of its deck (`bench/devices.py`). The
count is of instances, so a kit device with `m=` counts once, which is what costs
set-up time, memory and time per iteration.

## Counts

The counts below are from the write and read decks that `lane_deck` writes, with the
cells of a short run at typical on commit 53b375a (`HEISS_LANE_WORDS=4 signoff sim
signoff/heiss.toml lane --corner typical`). Both transients hold the same blocks, so
their counts are equal.

| Block | MOS | `xhigh_po` | Other resistors |
|---|---|---|---|
| `dq.ser` | 310 | 0 | 0 |
| `dq.predrv` | 364 | 0 | 0 |
| `dq.drv` | 641 | 113 | 18 |
| `dq.rise`, `dq.fall` (samplers) | 62 | 0 | 0 |
| `dq.deser` | 342 | 0 | 0 |
| `clock` | 66 | 0 | 0 |
| `dqs.gen_t`, `dqs.gen_c` | 86 | 0 | 0 |
| `dqs.predrv_t`, `dqs.predrv_c` | 728 | 0 | 0 |
| `dqs.drv_t`, `dqs.drv_c` | 1,282 | 226 | 36 |
| `dqs.receiver` | 28 | 0 | 5 |
| `dqs.delay` | 256 | 0 | 0 |
| `dqs.clock_read` | 66 | 0 | 0 |
| `vref` | 212 | 0 | 393 |
| `decap` | 1 | 0 | 1 |
| channels, DRAM model and bench | 0 | 0 | 323 |
| Whole deck | 4,444 | 339 | 776 |

At the per-device costs above, one iteration evaluates about 24 ms of MOS devices and
7.1 ms of `xhigh_po` resistors, so the 339 gate resistors of the three drivers cost as
much as about 1,320 MOS devices. The other resistors are mostly `res_high_po` and
linear resistors and cost well under 1 ms together.

## Devices that never switch

A device that never switches costs as much as one that does. At the typical corner's
trained codes (trim 21/21) these hold still:

| Devices | MOS | `xhigh_po` | Write transient | Read transient |
|---|---|---|---|---|
| Trim legs above the code, in the three drivers (27 a side, six MOS each) | 972 | 162 | still | still |
| Code inverters and clamps of the legs that are on (21 a side) | 378 | 0 | still | still |
| `vref` | 212 | 0 | still | still |
| `decap` | 1 | 0 | still | still |
| `dq.deser`, `dqs.delay`, `dqs.clock_read` | 664 | 0 | still | switch |
| Samplers and strobe receiver, apart from their inputs | 90 | 0 | still | switch |
| `dq.predrv`, `dqs.gen_*`, `dqs.predrv_*` | 1,178 | 0 | switch | still after `wr_en` falls at 17 ns |
| Driver legs that are on, and tap buffers | 573 | 177 | switch | still in ODT after 17 ns |

In the write, about 2,300 of the 4,444 MOS devices never switch. While `rd_en` is
low, the strobe receiver gives no strobe, so the delay line, the read clock buffer, the
samplers and the deserialiser keep their state, and only the input pairs of the
samplers and the receiver follow the pads. In the read, about 1,560 never switch, and
after the turnaround another 1,750 hold still for the remaining 83 of its 100 ns.
The serialiser and the clock buffer keep switching throughout, because their clocks
run. How many trim legs are still depends on the code, from 48 a side at code 0 to none
at code 48.

## For the designers

The lighter driver removes about 1,140 MOS devices. These static devices could also be
removed or made cheaper by a circuit change:

- Every trim leg has its own code inverter, and the three drivers share the same 48
  codes a side, so 576 inverter devices decode the same 96 bits three times. The logic
  can provide both polarities of each code bit, or one inverter a code can serve all
  three drivers.
- The 339 gate resistors are `res_xhigh_po_0p35`, whose model is a voltage-dependent
  expression at about 21 us an iteration against 0.37 us for a `res_high_po` at 5.73 um.
  A `res_high_po` of the same resistance would cut about a fifth of the lane's
  device time, at the cost of area and of the resistor's own capacitance.
- The strobe pair's write path (generators, predrivers and drivers, 2,096 MOS) switches
  in every write, but the DRAM model does not take the write strobe.
- `vref` holds 212 MOS devices and 393 ladder resistors that never move in either
  transient. Its ladder units are cheap, and its switch tree is the cost.

## Relaxed settings

No relaxed setting has a reference run to stand on. The comparisons in the note on the
lane's run time were made on older decks and netlists, and each relaxed setting there
either moved a rail figure by more than 2 mV or was run only on top of another one. A
relaxed setting would need a new reference run at typical on the present decks, with
the rail windows that now open after the cold start's ring.
