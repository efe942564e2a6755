# Write model rails and eye against the lane

The link model builds the byte's write from one record of the write path. The
record (`bench/train_write.py`) runs `heiss_predrv`, `heiss_drv` and `heiss_pad` on
ideal die rails into the channel and the DRAM model, with a 16-bit run of ones, a
16-bit run of zeros and an isolated one. The rising and falling edges of the DRAM
pin, the pad and the VDDQ, VDD, VSS and pin currents are kept from 300 ps before the
edge to 8 ns after it. `model/write.py` superposes those edges over PRBS7 for the
eye and for the currents of eight pins and the strobe pair. The currents drive a
state-space model of the three 0.5 nH leads with their skin branches and of the
decoupling, whose values the same deck reads from an `.ac` of `heiss_decap` at the
corner.

## Figures

Each record was made by `bench/train_write.py` in a scratch environment with the
headers of `/work/runs/headers` (seed 1), at typical with trim 22/21, stagger 4 and
de-emphasis on, and at slow with trim 41/40, stagger 0 and de-emphasis on. These are
the codes of the CI run of commit 4771cc9, whose lane figures stand beside them. The
model's rails use the plan's shifts (16, 32, .. 112 bits) and include the strobe pair.

| Figure | Typical, model | Typical, lane | Slow, model | Slow, lane |
|---|---|---|---|---|
| On-die VDDQ peak-to-peak, write | 38.5 mV | 38.6 mV | 42.8 mV | 38.1 mV |
| On-die VSS peak-to-peak, write | 40.8 mV | 40.6 mV | 46.3 mV | 42.8 mV |
| Write eye height, PRBS7 | 132.4 mV | 128.8 mV | 127.0 mV | 122.4 mV |
| Write eye width, PRBS7 | 0.93 UI | | 0.92 UI | 0.88 UI |
| Width at 110 mV, PRBS7 | 0.34 UI | | 0.29 UI | 0.23 UI |
| Write eye height, worst pattern | 121.1 mV | | 116.8 mV | |
| VDDQ / VSS at the worst alignment | 72.2 / 69.2 mV | | 71.4 / 72.9 mV | |

At typical the model comes within 0.3 mV of the lane on both rails. At slow it
reads 4.7 and 3.5 mV high. The PRBS7 eye reads 3.6 mV high at typical and 4.6 mV
high at slow. The strobe pair adds 0.6 mV at typical and about 2 mV at slow.

The worst alignment of the seven neighbours swings either rail by about 70 mV, well
over the 50 mV row. The plan's shifts step at most 4 pins one way and then 6 the
other in consecutive UIs. The shifts that the search finds switch all eight pins
on the same edge in places and step 12 pins across consecutive UIs.

Each record took 146 to 147 CPU-s, a little over the 2 CPU-min aim, with a 5 ps
maximum step. Two checks in the same deck bound the edges' error. The isolated one
differs from its two superposed steps by at most 3.7 mV at typical and 3.5 mV at
slow. The rising DRAM-pin step differs from the pad's step carried through the
channel's `.ac` by at most 2.6 and 2.4 mV.

## Network check

The supply network of the model was checked against ngspice on the lane's own
neighbour tables (the 10 ns source-check window of a scratch lane run at typical
with stagger 3, in `/work/runs/rails/L`). With the same ground path added to the
ngspice copy, ngspice read 37.3 and 35.2 mV on VDDQ and VSS and the model 38.0 and
35.6 mV, with no point more than 1.9 mV apart. A 10 mA step of core current on the
bare network agreed with ngspice within 1% at every instant checked.

## Failure: rails 5 mV high without the pads' path to ground

The first model gave the die only 0.75 pF of pad metal to bench ground. It read
43.8 and 47.1 mV at typical, 5.2 and 6.5 mV over the lane. With nothing but the skin
branches to damp it, the die rang on its three leads in parallel against that
capacitance near 14 GHz (0.17 nH against 0.75 pF).

In the lane each driven pad ties the die to bench ground through a driver leg
(about 50 ohm) into its channel (about 50 ohm). The lane drives three pads (the
slice and the strobe pair), so the model now puts 100/3 ohm beside the 0.75 pF from
die VSS to bench ground. The typical rails then moved to 38.5 and 40.8 mV. Note that
the figure depends on this estimate. A byte with ten driven pads damps the die
harder, and 10 ohm gives 38.1 and 39.4 mV at typical.

## What the model leaves out

- The serialiser and clock buffer currents on VDD. The record feeds the predriver
  from bench sources, so only the predriver and driver draw from the die.
- The slice's response to its own rails. In the lane the transistor slice sees the
  rail noise, and that noise also closes the lane's eye, which is one reason why the
  model's eye reads 4 mV high.
- The channel's tail beyond 8 ns. The falling step is still 3.5 mV above its level
  there at typical, and the model tilts each step linearly so that rising and
  falling edges cancel exactly over a long stream.
- The driver's nonlinearity beyond separate rising and falling edges, which the
  isolated-pulse check bounds at 3.7 mV.
- The read transient and the turnaround, which set the lane's rail rows at fast.

The fast corner and the crossed corners were not recorded, and no lane was run for
this note.
