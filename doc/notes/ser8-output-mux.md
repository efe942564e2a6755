# Serialiser: output multiplexer remembered the previous bit

The 2 Gb/s multiplexer first used two clocked inverters into one node. When a clocked inverter is disabled with its data input high, the node between its two PMOS devices floats and keeps whatever charge it held, which depends on the previous bits. That charge is shared with the output node at the next select edge. In `bench/ser8.sp` at typical a rising edge of `q` after an isolated zero came 16 ps earlier than one after a run of zeros.

The output multiplexer now drives each input through its own inverter and a pass gate, so no node floats in the path that times the edge. The data-dependent shift dropped below 2 ps and `q_spread_ps` at typical fell to 1.9 ps once the pass gates and the output inverter were balanced. The 250 MHz and 500 MHz stages keep the clocked inverters, because their outputs are retimed by latches.
