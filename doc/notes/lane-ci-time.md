# Lane run time against CI

## First lane

The first lane ran as one 168 ns transient with the write burst, the turnaround and
the read burst. At the typical corner it took 78 CPU-min and held 4.2 GB from its
start (run of `bash .ci/run` on commit 64ad92e), and 95 CPU-min in a later rerun of
the same commit. Its slow corner had not finished after 38 CPU-min of the write alone,
so the lane left CI and ran only by `make lane`.

## Revised lane

The revised lane runs in `signoff/heiss.toml` at every corner. It has about 3,900 MOS
devices against 5,800, because the strobe pair's serialisers and two clock buffers
gave way to two strobe generators (86 MOS against 752), the predrivers share their
tap gates and the drivers lost a device a leg. The write and the read are two
transients that run at once, and the transients of all corners share memory slots
(five on a 24 GB machine, about 17 GB of transients), so a corner waits for a slot where memory is short. The CI run of commit d89ea5a had four slots, and its fast corner waited about 20 minutes for them.

Measured at the typical corner, on a scratch run of `bench/lane.py` with the
commit's netlists and CI's settings (10 ps maximum step, reltol 2e-3, gear, bypass
on):

| Part | CPU | Peak memory |
|---|---|---|
| Block sweeps and records, two at a time | about 19 CPU-min | 1.5 GB |
| Write transient, 85 ns | 31.7 CPU-min | 3.44 GB |
| Read transient, 100 ns | 30.5 CPU-min | 3.45 GB |
| Whole lane (`lane_cpu_s`) | 80 CPU-min | 3.45 GB |

Each process stays under the 5 GB cap. Five slots hold about 17 GB, over the plan's 15 GB for three corners at once, which four slots (14 GB) kept but at the cost of CI time. The 30 CPU-min cap
a corner is not met. The write transient took 11,348 time points, about 7.5 ps
apart, so the step sits near its 10 ps maximum, and each point cost about 43 us for
each MOS device, which is what the first lane cost without bypass. Bypass therefore
gave far less here than the 0.61 that it gave on the first lane.

The lever that is left is the maximum step: 25 ps took the first lane's CPU to 0.45,
with its rail figures about 6 mV low against a 10 ps run, so it needs a reference
run of its own before it is used. The sweeps are the next lever (the stagger sweep
alone took 270 CPU-s).

## Reference run and bypass

The plan allows BSIM4 bypass or a longer maximum step only where a reference run at
typical (10 ps maximum step, reltol 1e-3) holds the rail and eye figures within
2 mV. The reference at first stopped at 1 ps on the cold start from the rails
(time step too small at node `d0`), because gear integration at reltol 1e-3 found
no step from a first step of 1 ps. From a first step of 0.05 ps it starts at
typical, slow and fast (scratch starts of 0.5 ns).

The comparison used one set of decks for every setting: the lane's write and read
decks at typical with the codes of the CI run of commit d89ea5a, the bench of commit
d8ced5d for the write and of commit 67399ef for the read (whose replay seams the
later commit cross-fades), and the netlists of commit 6184324. Gear integration
throughout:

| Setting | Write eye | Write VDDQ / VSS | Read VDDQ / VSS | CPU, write + read |
|---|---|---|---|---|
| reference: reltol 1e-3, no bypass | 133.0 mV | 44.3 / 46.7 mV | 50.9 / 53.1 mV | 34.4 + 35.4 min |
| bypass, reltol 1e-3 | 134.0 mV | 42.3 / 45.8 mV | 48.6 / 53.1 mV | 27.7 + 29.7 min |
| bypass, reltol 2e-3 (the lane before) | 134.0 mV | 40.3 / 45.1 mV | 48.6 / 56.0 mV | 23.7 + 26.6 min |
| bypass, reltol 2e-3, 20 ps step (write only) | 133.8 mV | 43.1 / 46.6 mV | not run | 25.9 min |

With bypass the read's VDDQ figure, which is the VDDQ row at typical, reads 2.3 mV
below the reference, outside the 2 mV allowed, so the lane now runs at the
reference's own settings (reltol 1e-3, no bypass, 10 ps maximum step, gear). A 20 ps
step held the write figures within 2 mV here, but on top of reltol 2e-3 and bypass,
and it took more CPU than the 10 ps step, so it is no lever at this corner. Each
setting moves the rail figures by 2 to 4 mV against another, because a peak-to-peak
turns on a few sharp extremes, and that is the size of the numerical error that
every rail figure of the lane carries.

The reference settings cost about 30% more CPU than the lane's old ones at typical,
70 CPU-min for the two transients. The fast corner's write transient took 48 CPU-min
at the old settings (scratch run at fast with the codes of the CI run of d89ea5a and
the bench of commit d8ced5d), twice the typical corner's, because each time point
takes more Newton iterations at -40 C.

## Memory slots between corners

Each corner runs two transients at once, and the slow corner three in all. Five slots
leave one corner a single slot when all three reach their transients. The corners
reach them in the order of their speed, so the fastest corner used to take a pair
and the slowest waited for it. A corner now announces itself when its lane starts,
and a corner that already runs a transient leaves enough free slots for a pair to
every other announced corner that runs none yet. Because the fastest corner reaches its
transients first, it then usually runs them one after the other, while the slow and
fast corners each run a pair.
