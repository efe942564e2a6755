# Rail noise of the revised lane

## Failure

The revised lane at the typical corner (scratch run of `bench/lane.py` with CI's
settings, the same netlists as the commit that first listed the lane in
`signoff/heiss.toml`) wrote and read all 136 bits without error, with a 133.9 mV by
0.89 UI write eye, but its rails miss the 50 mV row by far:

| Window | On-die VDDQ peak-to-peak | On-die VSS peak-to-peak |
|---|---|---|
| Write, one PRBS7 period | 109.2 mV | 108.1 mV |
| Read burst | 266.1 mV | 267.1 mV |

The first lane read 49.5 and 51.5 mV at typical over the write, with a 50 ohm shunt
across each lead that the specification's lead does not have, and about 65 mV without
it in the review's supply-network bench.

## Cause

VDDQ and VSS move together, so most of the swing is the whole die moving against
bench ground. The die's rails are tied together by about 1.9 nF of decoupling, and
the die reaches bench ground only through the three 0.5 nH leads in parallel
(0.17 nH) and through the pads and channels (about 1 pF by estimate). That loop resonates near
12 GHz by the same estimate, and its only damping is the leads' skin branch. Every current that leaves or
enters the die through a pin excites it: on writes the neighbours' pin currents, and
on reads the DRAM's 80 ps edges arriving through eight terminated pins into die VSS.

The neighbour sources sharpen this. They replay the slice's recorded currents on a
5 ps grid, and those records carry the slice's own die ring, so seven aligned copies
of that ring drive the die. The lane's source check shows the size of the effect on
the bare supply network: the same tables as PWL sources under the trapezoidal rule
(which gave the same swing under gear, so the rule is not the cause) swing the die
VSS by 280 mV peak-to-peak in a 10 ns window, and as grid tables under gear by
410 mV, a difference of 255 mV (`neighbour_source_diff_mv`). The PWL copy
sets a breakpoint at every vertex, so its figure is the accurate one for those
tables, and the grid tables that the lane uses to stay fast read higher.

A scratch run on the same 10 ns window of the typical write tables (the lane's
source-check deck with its PWL sources rewritten, trapezoidal rule, one run each)
shows how much of the swing sits above a few gigahertz. Over the last 9 ns the die
VSS swings by:

| Neighbour sources | Die VSS peak-to-peak | Die VDDQ peak-to-peak |
|---|---|---|
| the tables on a 20 ps PWL grid | 83.8 mV | 79.8 mV |
| the same through two 10 GHz poles | 43.4 mV | 38.6 mV |
| the same through two 5 GHz poles | 41.7 mV | 37.2 mV |
| the same through two 3 GHz poles | 38.1 mV | 34.0 mV |

So about half of the bare network's swing comes from content above 10 GHz in the
replayed currents, which is the slice's own die ring and the grid's aliasing rather
than the driver's staggered edges.

## Where it stands

`vddq_noise` and `vss_noise` stand in the pending list with these figures. Nothing
was changed to meet them yet. The next steps, in order:

- Replay the neighbours with the bandwidth of the slice's pin current and not its
  die ring, by recording the slice with its pin into the channel and its die held by
  ideal bench rails, so that only the lane's own die rings.
- Put the neighbour sources on one coarse grid (about 20 ps) as PWL sources, which
  keeps breakpoints apart and removes the table's aliasing.
- Judge the read window against the same row only once the above is done, because
  the read's swing is set by the DRAM's edges rather than by the slice.
