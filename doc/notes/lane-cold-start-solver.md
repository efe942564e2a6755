# Lane cold start on the series-enable driver

With the series-enable driver, the lane's decks stopped at their first time point with a time step of 1e-23 s, each naming another node as the trouble: the slice record at typical and fast ("tie1", "tie0"), the write and read transients at slow ("ph250"), and the read termination record at fast from its operating point ("pad_dq"). The runs were `signoff sim signoff/heiss.toml lane --corner C` on clones of commit 71218dd and d01665a, and scratch copies of their decks run for 200 to 300 ps.

## What was tried on the typical slice record

| Change to the deck | First 300 ps |
|---|---|
| first step 0.01, 0.02, 0.1, 0.2, 0.5 or 1 ps | stopped |
| `.option rshunt=1e10` or `1e12` | stopped |
| `gmin=1e-9` or `1e-10` | stopped |
| `itl4=100` | stopped |
| trapezoidal rule in place of gear | stopped |
| the pull-up legs' stack nodes started at VDDQ | stopped |
| the previous driver in place of the series-enable one | ran |
| every enable replaced by 1 ohm (diagnostic only) | ran |
| every gate resistor replaced by a linear 2.5 kohm (diagnostic only) | ran |
| Sparse in place of KLU | ran |

Sparse also ran the slow write transient and the fast termination record that KLU stopped. The cause is therefore numerical, in KLU's factorisation of the cold start with the legs' stack nodes and the kit's gate resistors together, and not a node that floats in the circuit: the stack nodes start at VDDQ in the cold start (the pull-up ones) or at VSS (the pull-down ones) as the enables hold them.

## Fix

The lane's transients and records (`transient` in `bench/lane_decks.py`) use Sparse (`HEISS_LANE_SOLVER`, default sparse). The tool notes measured Sparse at 2.9 times KLU's CPU on the first lane, so this is paid in the lane's run time, which the CI run records. The termination record now starts cold as the slice record does, because from its operating point its first step failed at fast.
