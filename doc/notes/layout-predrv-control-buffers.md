# Control buffers of the drawn predriver

The static control buffers (`wrb`, `odtb`, `emphb`) and the tap 5 selects (`sel5b`, `seldb`) are minimum gates (0.42 um). In the drawn predriver they stand with the stagger decoders at the left end of the block, about 250 um from the tap input gates that they feed, and in the extraction `wrb`, `odtb`, `sel5b` and `seldb` carry 129 to 147 fF of wire (commit 259c29c). The predriver bench on the extracted netlists (`signoff sim signoff/heiss.toml predrv --corner slow` on commit 333a8da) reads `predriver_function` 0, where the schematic reads 1 (`--schematic` on commit 259c29c). A scratch transient of the same deck shows the cause: after `wr_en` falls at 4.6 ns, `wrb` reaches only 0.54 V at the 5.8 ns check and 1.01 V at 7.1 ns, `seldb` follows it as slowly, and every pull-down tap output still stands at 1.71 V at 7.1 ns, where the check expects it low.

## What was tried

Moving the buffers next to the gates shortened their wires but lengthened the tap sequence, and the drawn sequence row then failed at slow.

| Commit | Placement | Wire on `wrb` / `odtb` | Drawn bench at slow, code 0 |
|---|---|---|---|
| 259c29c | all at the left end | 129 / 147 fF | 217 to 242 ps |
| 54e3a0c | all beside the splitters | 29 / 27 fF | 225 to 254 ps, pull-up falling sequence lost |
| a93e033 | split between the two ends of the front end | 37 / 18 fF | 258 to 304 ps |
| 333a8da | left end, the odt buffer alone beside the pull-down gates | 127 / 17 fF | 220 to 240 ps |

The figures are from `signoff run signoff/drv.toml` (54e3a0c) and `signoff sim signoff/drv.toml drawn --corner slow` (the others). Why the shorter select wires slow the gates was not isolated. Each gate's select input drives a series PMOS whose internal node switches with the data, and a select line with less wire on it moves further against its minimum inverter, which would weaken that PMOS during the edge.

## Open

Commit 333a8da is kept, because it meets the drawn sequence row, and its function check still fails at slow. The buffers and selects need sizing in the schematic for the drawn load of about 130 to 150 fF, and the predriver bench must then be run again on the extracted netlists.
