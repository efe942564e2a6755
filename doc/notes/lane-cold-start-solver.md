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

## Back on KLU, from a ramped operating point

The CI run of commit f0b40a8 ran out of CI's 120 minutes inside the lane: its six
Sparse transients had each taken about 54 CPU-min and none had finished. On a scratch
copy of the slow corner's write deck (4 ns, `rusage all`), Sparse took 84 ms an
iteration, of which the devices' load was about 18 ms; KLU took about 25 ms an
iteration on the same deck with the kit's devices loaded in about 20 ms. Sparse is
the cost, so the lane goes back to KLU.

What was found about KLU's failed first steps, on scratch copies of the typical slice
record (2 ns, first step 0.05 ps, KLU) unless said otherwise:

| Deck | First 2 ns |
|---|---|
| cold start (`uic`) as before | stopped at 5e-16 s |
| every block's metered supply ramped from 0 V over 1 ns, `uic` | stopped at 5e-16 s |
| the same from an operating point (no `uic`) | ran |
| the kit gate resistor replaced by a plain resistor of its value (`uic`, ramped) | ran |
| the same with a model card of its sheet resistance | ran |
| that model card with the kit's tc1 and tnom = 30 (the corner is at 25 C) | stopped |
| that model card with tc1 and tnom = 25 | ran |
| that model card with tc1 of the other sign, tnom = 30 | ran |
| the plain resistor scaled by the same 1.005 that tc1 gives | ran |

So the kit resistors' temperature scaling tips KLU's first step, but not through the
value it gives; the step is fragile rather than wrong. On the slow corner's write
deck from the operating point with the blocks ramped over 0.3 ns, the operating point
converged (dynamic gmin stepping) and the first step stopped at the initial time
point, while each of a 1 ps first step, `gmin=1e-10`, `abstol=1e-10 vntol=1e-5` and
`rshunt=1e9` ran the first 2 ns; trapezoidal integration and `itl4=50` did not.

## Fix

Each of the lane's transients and records (write, read, slice, termination) starts
from an operating point at which every block sits at 0 V behind its meter, whose
source then lets the block up to its rail over 0.2 ns (`meter` in
`bench/lane_decks.py`). The die rails and leads start at their own operating point,
with the currents that it gives them. The first rung of a fixed start ladder is KLU
from a 0.05 ps first step with a 1 Gohm shunt on every node; a deck whose start fails
(a time step lost before 1 ns, or no operating point) reruns under KLU from a 1 ps
first step without the shunt, and then under Sparse. Both KLU rungs ran the first 2 ns
of every deck of the three corners' lanes that were at hand (slice, termination and
write records at typical, slow and fast, and the slow write and read transients), and
the typical and slow termination records ran to their ends (about 215 CPU-s each).
In the first lane run on this start, at fast (`signoff sim signoff/heiss.toml lane
--corner fast` on commit 21c6dbe, whose ladder began with the 1 ps rung), the 1 ps
start failed on both the write and the read transient and the shunted rung ran them,
so the shunted rung now comes first. The shunt draws about
2 uA from the 3,000 nodes of a lane, which no rail or energy figure resolves. The
training bench's write record keeps its cold start, which KLU ran at every corner and
sample in that CI run.

The shunt also saves iterations. Over the first 10 ns of the slow write deck (scratch
copies of that corner's `write_emph_on.sp` with `rusage all`, run beside other
simulations), KLU took 6,432 iterations for 1,172 time points with the shunt from
0.05 ps, 8,891 for 1,174 without it from 1 ps, and 6,848 for 1,183 with the shunt
under trapezoidal integration, in 193, 260 and 199 s of transient time.

## A step lost late in the run

With the read centring that takes its window in delay codes, the slow corner trains to delay code 23 and Vref 30 (before, 24 and 31). In the CI run of commit 78d574e the slow read transient at those codes lost its time step at 81 ns under the shunted KLU rung ("trouble with node xdq.xpredrv.odtb", at the write-to-read turnaround), after the start window, so the ladder did not rerun it and the lane stopped. The same deck had passed its start, so the fragility is not only in the first step. A deck that loses its time step at any time now reruns at the next rung.
