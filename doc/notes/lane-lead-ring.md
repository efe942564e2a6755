# Die ring on the package leads

The first slice record (DQ write path alone, typical corner) showed 62 mV
peak-to-peak on die VSS against bench ground, with the same swing on VDDQ and VDD
and almost none between the rails. The spectrum peaked near 30 GHz. The die's rails
are tied together by 1.9 nF of decoupling, and the whole die rang on the three
0.5 nH leads in parallel (0.17 nH) against the few hundred femtofarads that reach
bench ground through the pads and channel. The leads had only 0.1 ohm of loss, so
every fast edge of the clock buffers rang them.

## First fix, since removed

Each lead was given a 50 ohm resistor across its inductance, which damped the ring
and changed the lead's impedance at 1 GHz (3.1 ohm) by about 0.2%. In a 12 ns
scratch run of the same slice at typical, the VSS swing fell from 44 to 20 mV.

A real lead has no such shunt, and the shunt hid about 10 mV of rail noise. The
design review of the first lane read 65.1 and 61.9 mV on the rails without it (the
review does not name the corner of that run). Rail figures taken with the shunt
are therefore low by about that much.

## Present leads

The lane's leads carry only the loss that a real lead has. Each is 0.5 nH in series
with 0.1 ohm of DC resistance and a skin branch of 0.05 nH in parallel with 0.5 ohm
(`package` in `bench/lane_decks.py`). The lead's resistance is then about 0.24 ohm
at 1 GHz and rises towards 0.6 ohm well above 2 GHz. No lane figure with these leads
is recorded in this note.

## What drove the ring

The ring's drive was found later in the bench itself. The bench clocks, data and
controls returned to bench ground, so each of their edges pushed its gate-charging
current from bench ground into the die and out through the leads. They now return
to die VSS, as the logic that drives them in the product does. The note on the
lane's rails has the figures.

## Cold start

A cold-started transient still rings the die on the leads, at about 130 MHz and for
about 5 ns, because the leads start with no current while the neighbours' tables start
in the middle of a burst. The neighbours now fade in over the first 8 ns, and no rail
window opens before 15 ns (see the note on the lane's rails).

A scratch deck of the supply network alone (leads and decoupling) under the read
transient's neighbour tables shows the kick and the fade's effect on it. The tables
came from the records of a short run at typical on commit 53b375a
(`HEISS_LANE_WORDS=4 signoff sim signoff/heiss.toml lane --corner typical`). Each
start is compared with the same tables started from their operating point at full
value, so that the leads carry their currents from the first instant:

| Start of the neighbours | Die VSS off the settled start, 5 to 10 ns | 10 to 15 ns | 15 to 20 ns | 20 to 25 ns |
|---|---|---|---|---|
| cold, at once | 14.8 mV | 10.3 mV | 8.0 mV | 2.7 mV |
| cold, faded in over 8 ns | 8.0 mV | 0.8 mV | 0.5 mV | 0.3 mV |

Started cold at once, the tables pull die VSS 452 mV from bench ground at the first
point, and the ring still moves it by 8 mV after 15 ns. Faded in, it is within 1 mV of
the settled start from 10 ns on. In the short run's write transient, which carries
the fade, die VDDQ and VSS moved by 31 mV at most over its first 2 ns.
