# Replica grid cost

The trim characterisation must give the internal node voltage at every pull-up and pull-down code, 2401 points, from one deck that also holds the driver. The first deck set the codes with `alter` and ran an `op` for each point. At the typical corner it printed about one point per CPU-second and was stopped after 2.5 CPU-min, well short of the grid, so the whole grid would have taken about 40 CPU-min.

The cause is the cost of one Newton iteration on the kit's models. With one `heiss_zq` and one `heiss_drv` (about 1150 MOS and 310 poly resistors, each resistor a voltage-dependent expression) one iteration costs 14 to 16 ms. A nested DC sweep of the two code levels needed about 25 iterations a point even for a 1 mV step, so it was no cheaper than the operating points (scratch decks at typical, 49 and 245 points). `bypass=1` did not change this.

The grid is now solved from two rows of points in one transient. The internal node is forced along a straight ramp from 0.1 to 0.9 VDDQ at each pull-up code (pull-down code 0) and at each pull-down code (pull-up code 0), 32 ns a code. No DC current flows into the select switch, so the node current at codes (i, j) is I(i, 0) + I(0, j) - I(0, 0), and its zero is the free node voltage. Each row is a cubic spline through the solver's own points. A transient point costs about 3.4 iterations, and the grid takes about 25 points a code.

Note that the ramp must not carry a vertex at every sample. A breakpoint resets the time step, and a first version with a vertex every 2 ns took 80 points a code (four codes in 15.7 CPU-s at typical).

The whole deck took 507, 495 and 590 CPU-s at typical, slow and fast, about half of it in the grid and half in the two sampler trips (40 compares each at 31.25 MHz, with `bypass=1` for that transient only). That is over the 2 CPU-min aimed at. The trips are the next lever, for example fewer compares on a narrower ramp once the trip shift in the note on the sampler's kickback is fixed.
