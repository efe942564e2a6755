# Replica grid cost

The trim characterisation must give the internal node voltage at every pull-up and pull-down code, 2401 points, from one deck that also holds the driver. The first deck set the codes with `alter` and ran an `op` for each point. At the typical corner it printed about one point per CPU-second and was stopped after 2.5 CPU-min, well short of the grid, so the whole grid would have taken about 40 CPU-min.

The cause is the cost of one Newton iteration on the kit's models. With one `heiss_zq` and one `heiss_drv` (about 1150 MOS and 310 poly resistors, each resistor a voltage-dependent expression) one iteration costs 14 to 16 ms. A nested DC sweep of the two code levels needed about 25 iterations a point even for a 1 mV step, so it was no cheaper than the operating points (scratch decks at typical, 49 and 245 points). `bypass=1` did not change this.

The grid is now solved from two rows of points in one transient. The internal node is forced along a straight ramp from 0.1 to 0.9 VDDQ at each pull-up code (pull-down code 0) and at each pull-down code (pull-up code 0), 32 ns a code. No DC current flows into the select switch, so the node current at codes (i, j) is I(i, 0) + I(0, j) - I(0, 0), and its zero is the free node voltage. Each row is a cubic spline through the solver's own points. A transient point costs about 3.4 iterations, and the grid takes about 25 points a code.

Note that the ramp must not carry a vertex at every sample. A breakpoint resets the time step, and a first version with a vertex every 2 ns took 80 points a code (four codes in 15.7 CPU-s at typical).

That deck took 507, 495 and 590 CPU-s at typical, slow and fast, about half of it in the grid and half in the two sampler trips (40 compares each at 31.25 MHz, with `bypass=1` for that transient only).

## Shorter segments and a trip search

The deck was cut in two places.

- The grid segment is 12 ns instead of 32 ns. The node is held at 0.04 VDDQ for 2 ns after each code edge and then ramps to 0.96 VDDQ, so every solver point that the fit uses lies on the ramp. A segment now holds about 12 points instead of 30.
- Each trip is found by a bisection over ±20 mV around VDDQ/2 in six steps (0.625 mV). Every step is its own transient from the operating point, with one compare at the step's level to warm the sampler and a second that decides, so the two trips cost 24 compares instead of 84. The trip is read on the pin, below the forcing source by the drop across its 1 ohm.

Note that a decision read on the first compare after the operating point is biased by the latch's starting state. On the comparator scratch deck at typical it gave 248.4 and 251.6 mV (straight and swapped) where every later compare gave 250.3 mV, so the warm compare must stay.

A search that stops and resumes one transient would need only one operating point and no warm compares, and it worked on the scratch deck. `model.spice.run` treats the "simulation interrupted" line that ngspice prints at every stop as a failure, so it is not used.

The first short segments ramped from 0.1 to 0.9 VDDQ, as before. With about 1.2 ns between points, the first and last fitted points of a segment lie up to 0.11 VDDQ inside the ramp's ends, so the fitted range shrank to about 0.21 to 0.79 VDDQ. The fast corner's free node spans 0.208 to 0.798 VDDQ (strongest pull-up over the weakest pull-down and the reverse), and the deck stopped with a node current that did not cross zero. The ramp now runs from 0.04 to 0.96 VDDQ.

Two further cuts failed and were dropped, both on grid-only copies of the deck at typical. With `bypass=1` during the grid the solver took 2023 points instead of 1179 (153 CPU-s, no saving). Ramps that alternate in direction, so that the node never falls back at a code edge, failed on the same narrowed range and were not tried again.

The grid with the 0.04 to 0.96 VDDQ ramp was checked against free-node operating points of `heiss_zq` at typical (scratch deck `node_typical`, codes up/down):

| Codes | Operating point | Grid | Difference |
|---|---|---|---|
| 24 / 24 | 249.508 mV | 249.450 mV | -0.058 mV |
| 40 / 8 | 348.192 mV | 348.135 mV | -0.057 mV |
| 8 / 40 | 150.219 mV | 150.158 mV | -0.061 mV |

The deck now takes these times (`characterise_trim` from a scratch script with the signoff variables set, one run a corner):

| Corner | CPU | Ramp |
|---|---|---|
| typical | 250 CPU-s | 0.04 to 0.96 VDDQ |
| slow | 276 CPU-s | 0.1 to 0.9 VDDQ |
| fast | 292 CPU-s | 0.04 to 0.96 VDDQ |

That is about half of the old deck, and still over the 3 CPU-min aimed at. About half is the grid, where the cost is the Newton iterations at each of about 1180 points, and half is the 24 compares at about 5 CPU-s each.

## Ramp end point left out of the fit

With the series-enable driver, `make model-cases` stopped at the fast corner with "an internal node current does not cross zero within the forced levels", at VDDQ 0.525 V. Only the strongest pull-up code against the weakest pull-down code (48 and 0) failed, and its node current was still 29 uA at the top of the fitted range.

Each segment's fit dropped the solver point at the very end of the ramp, the breakpoint from which the next code edge starts. With the 1.2 ns maximum step the last point kept was a whole step below it, so every row ended at 0.44 V instead of 0.504 V (0.96 VDDQ), and the free node of codes 48 and 0 lies between the two. The end point is now kept. It still belongs to the segment's own code, because the code edge only starts there, and the pad current and ZQ pin read there agree with the point before to within 1 uA and 10 uV at fast. Its logs were then solved at all four fast supplies (0.30, 0.35, 0.40 and 0.525 V) without error.
