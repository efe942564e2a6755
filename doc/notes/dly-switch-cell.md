# Delay line switch cell

Each unit cell is a MIM capacitor from the stage node to a plate, with a 3 µm NMOS switch from the plate to VSS and a minimum PMOS bypass from the plate back to the node. Both gates take the same thermometer line. An on cell holds the plate within 0.07 V of VSS during an edge (scratch deck at the slow corner, code 63), so the switch always sees the full VDD on its gate. An off cell's plate follows its node through the bypass and the MIM, so it stores no charge across a static input. Two earlier cells failed.

## Transmission gate in series with the capacitor

A MIM to VSS behind a 0.84/1.68 µm transmission gate was too slow at the slow corner. The gate sits at mid-swing exactly when the node crosses half VDD, and at 1.71 V and 125 °C both of its devices are weak there. In a 32-stage scratch deck at code 63 with 3.1 µm capacitors, one stage took 116 ps at slow against 40 ps at fast, and the 1 GHz input lost its pulses at slow. Widening the gate would have loaded every node with its junctions at every code, so this cell was dropped.

## Mirrored switches on alternate nodes

Next, the nodes that idle low got an NMOS switch to VSS and the nodes that idle high a PMOS switch to VDD, so that every off plate sat at its own node's idle level. During an edge the plate is kicked a little past its rail, which strengthens the switch on one edge and weakens it on the other. The two mirrored cells favour the same input edge, so the error added up from pair to pair instead of cancelling. In the 32-stage scratch deck at slow, code 63, the first high pulse widened from 510 ps to 590 ps by node 24 and the line then lost pulses. The cell is now the same on every node, and its small asymmetry cancels across each node pair.

## Bypass on some cells only

The bypass is needed only where a node idles high, so it was first fitted to those cells alone. Its node-side junction then loaded half of each node pair, and `bench/delay.sp` at the slow corner printed duty_error_ps = 18.4, with code 0 at 1093 ps rising against 1075 ps falling. With a bypass in every cell the same bench printed 4.7 ps, so every cell carries one.
