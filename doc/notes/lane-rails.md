# Rail noise of the lane

The lane reads on-die VDDQ and VSS against bench ground. The write figure is the
peak-to-peak over one PRBS7 period of the write burst, and the read figure the
peak-to-peak from the last write word of the read transient to the end of the read
postamble, so it holds the end of the write, the turnaround, the read burst and the
end of the read. The row takes the worse of the two.

## Failure

The lane at typical in the CI run of commit d89ea5a wrote and read all 136 bits, but
its rails missed the 50 mV row by far:

| Window | On-die VDDQ peak-to-peak | On-die VSS peak-to-peak |
|---|---|---|
| Write, one PRBS7 period | 109.2 mV | 108.1 mV |
| Read transient | 266.1 mV | 267.1 mV |

VDDQ and VSS moved together, so the swing was the whole die moving against bench
ground. Its rails are tied together by about 1.9 nF of decoupling, and the die
reaches bench ground through the three leads in parallel (0.17 nH) and through
the pads and channels. That loop rings between 12 and 20 GHz, and only the leads'
skin branch damps it.

## Causes

Three faults of the bench drove that ring, none of them a property of the design.

- The bench clocks, data and controls returned to bench ground. Each drives a die
  gate through 100 ohm with a 40 ps edge, so every edge pushed up to 18 mA from
  bench ground into the die and out through the VSS lead. At every fourth
  nanosecond the three clock phases rise together, and the die rang with 60 to
  100 mV spikes there. On the read, `wr_en` falling and `rd_en` falling gave spikes
  of 200 mV. In the product these inputs come from logic on the same die, so their
  sources now return to die VSS.
- The neighbours replayed the slice's record, and that record carried its own die
  ring and, under the trapezoidal rule, a point-to-point ripple of about 1 mA on the
  supply currents. Seven aligned copies of it drove the lane's die. The slice is now
  recorded on ideal die rails under gear, like the lane.
- Where the replay changed from one stretch of the record to another (the start and
  end of the read burst and the end of the write burst), seven neighbours stepped
  their currents at once with no edge, which rang the die by about 300 mV in the
  read transient. The replay now cross-fades over 1 ns at each such change.

## Attempts

Each attempt was a scratch run of the lane's decks at typical, with the codes of the
CI run of commit d89ea5a (trim 22/21, Vref 30, delay 5, word phase 2) and the lane's
settings (10 ps maximum step, reltol 2e-3, gear, bypass) unless noted, from the
netlists of commit 6184324 and the bench of the commit named.

| Attempt | Write VDDQ / VSS | Read VDDQ / VSS | Write eye | Energy (byte) |
|---|---|---|---|---|
| none (CI run of d89ea5a) | 109.2 / 108.1 mV | 266.1 / 267.1 mV | 133.9 mV | 4.55 pJ |
| 1. logic returned to die VSS, slice on ideal rails under gear (d8ced5d) | 40.3 / 45.1 mV | 299.5 / 300.4 mV | 134.0 mV | 4.55 pJ |
| 2. replay cross-faded at its seams (67399ef) | as attempt 1 | 48.6 / 56.0 mV | as attempt 1 | as attempt 1 |
| 3. stagger code 5 (317 ps) in place of code 3 (234 ps), bench of attempt 1 | 33.2 / 34.2 mV | not run | 126.3 mV | 4.99 pJ |

The seams of the write burst lie outside the write's window, so attempt 2 leaves the
write figures alone. After attempt 2 the read burst itself swings 41.8 / 40.8 mV. The
read figure's extremes are a 35 mV rise on VSS at the end of the write data, where
the neighbours' pin current falls from 33 to 4 mA within 400 ps, and a 21 mV dip at
the end of the read burst, where eight terminations let go together. Both are steps
of the byte's own traffic through the 0.5 nH VSS lead.

Attempt 3 shows that a longer sequence lowers the write rails by about 7 mV at the
cost of 8 mV of eye at typical. The slow corner's eye needs a sequence near 225 ps,
and the fast corner has the sharpest edges and about 30 mV of eye to spare, so the
lane's stagger pick now aims at 225 ps at the slow corner's trim code (41) and
300 ps at the fast corner's (6), on a straight line in the code between them. At
typical that picks code 4 (271 ps).

## Where it stands

The CI run of commit 4771cc9 (`bash .ci/run` on a clean clone, empty HOME) ran the
lane with all of the above at the reference settings (see the note on the lane's run
time):

| Corner | Stagger code | Write VDDQ / VSS | Read VDDQ / VSS | Row VDDQ / VSS |
|---|---|---|---|---|
| typical | 4 (271 ps) | 38.6 / 40.6 mV | 46.2 / 48.8 mV | 46.2 / 48.8 mV |
| slow | 0 (231 ps) | 38.1 / 42.8 mV | 41.5 / 44.2 mV | 41.5 / 44.2 mV |
| fast | 7 (314 ps) | 43.0 / 44.0 mV | 53.0 / 56.2 mV | 53.0 / 56.2 mV |

Both rows are met at typical and slow and missed at fast, where the read transient
sets them. Read from the same run's records, the fast read burst alone swings 42.4 /
40.6 mV. The read figure's maximum lies at 11.2 ns, while the last two write words
are on the pads, and its minimum at the end of the read burst. At 10.8 ns the slice's
pad falls into a run of zeros, and at the same maximum at typical the scratch run of
attempt 2 shows the neighbours' pin current falling from 33 to 4 mA, so it is a step
of the byte's own PRBS traffic through the VSS lead. The neighbours replay the burst
until `wr_en` falls, and the slice's last bit leaves its pad at about the same time
(its last pad crossing is at 16.3 ns at fast, with `wr_en` falling at 17 ns), so the
two end together. The rows stay in the pending list with the fast corner's figures.

## With the trained codes

The CI run of commit af14e66 is the first in which the lane takes its codes from the logic trained on the model, with the rebuilt Vref block and the strobe receiver sized for the channel's edges. Its rails over the write are 38.1 / 40.4, 38.0 / 42.7 and 42.6 / 44.1 mV (VDDQ / VSS) at typical, slow and fast. Over the read they are 47.6 / 50.2, 41.6 / 43.4 and 53.9 / 57.3 mV, so VSS now also misses at typical, by 0.2 mV, where the run of commit 4771cc9 read 48.8 mV. The read path's changes between the two runs have not been separated, so the cause of the 1.4 mV is not known yet.

## Windows inside the cold start's ring

Each transient starts cold, with every die node but the rails at 0 V, no current in
the leads and the neighbours' tables at once at their mid-burst values. That start
rings the die against the leads at about 130 MHz for about 5 ns, and in its first
nanoseconds it swung the rails by about 450 mV. The read window opened at the last
write word's launch, 7 ns into the read transient, so the typical read figure of
50.2 mV on VSS in the run of commit af14e66 was set at 11.4 ns, inside that ring.
The write window, for its part, ended one PRBS7 period after the burst started, so it
left out the write's own end, where the neighbours' pin current falls as the data
stops.

The neighbours now fade in linearly over the first 8 ns of each transient, about one
period of the ring, and no rail window opens before 15 ns. The write's window runs
from 15 ns through the end of the burst, past `wr_en` falling and the neighbours'
fade out of the burst, to `odt_en` rising. The read's runs from 15 ns, 2 ns before
`wr_en` falls, through the turnaround, the read burst and the postamble. The read
transient keeps its start, its 4 ns from `odt_en` to the preamble and its bursts, and
its window no longer holds the last write words, which the write's window now holds
with the die settled. The rail figures of the runs above were taken with the old
windows and must be measured again.
