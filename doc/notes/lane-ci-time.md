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

At that point the maximum step looked like the lever that was left: 25 ps took the
first lane's CPU to 0.45, with its rail figures about 6 mV low against a 10 ps run.
The reference run below shows that it is not one.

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
leave one corner a single slot when all three reach their transients. A corner now
announces itself when its lane starts, and a corner that already runs a transient
leaves enough free slots for a pair to every other announced corner that runs none
yet. Which corner then runs alone depends on the order in which they arrive. In the
CI run below the slow corner arrived first and ran its three transients one at a
time, while typical and fast each ran a pair. The slow corner's transients are the
cheapest (hot devices), so this order happened to suit the run.

## CI run at the reference settings

The CI run of commit 4771cc9 (`bash .ci/run` on a clean clone with an empty HOME, on
this 8-core, 24 GB machine) took 71 minutes from start to its last line, with
SIGNOFF OPEN and every open item listed. The lane's figures per corner:

| Corner | Sweeps and records | Write | Read | Write, de-emphasis off | Whole lane | Peak process |
|---|---|---|---|---|---|---|
| typical | 16.6 CPU-min | 31.0 CPU-min | 35.3 CPU-min | | 82.9 CPU-min | 3.46 GB |
| slow | 21.4 CPU-min | 22.9 CPU-min | 25.7 CPU-min | 21.4 CPU-min | 91.4 CPU-min | 3.46 GB |
| fast | 21.9 CPU-min | 38.1 CPU-min | 33.2 CPU-min | | 93.2 CPU-min | 3.46 GB |

Every corner is about three times the plan's 30 CPU-min, and each transient alone
takes 21 to 38 CPU-min. Each process stays under 5 GB, but five slots hold about
17.3 GB of transients against the plan's 15 GB for three corners. On a 2-core
machine the lane's 268 CPU-min of all three corners cannot fit CI's 120 minutes.

The levers that are left, none of them tried here: fewer devices in the strobe pair's
write path (its predrivers and drivers are about half of the lane's MOS devices, and
the DRAM model does not take the write strobe), a shorter write transient (it was
thought to run 6 ns past the last bit that the eye needs, but it ended before the
eye had folded the last two bits), and a relaxed setting that a reference
run at typical holds within 2 mV, which none of the settings above did.

## Memory beside the other benches

The memory slots counted only the lane's own transients. In a CI run on a clean clone
on this machine, five lane transients of about 3.6 GB ran beside the ZQ, sampler and
training decks of the other benches, and the kernel killed the fast corner's read
transient for memory. In the same run the slow corner's third transient, the write
with de-emphasis off, started only when a slot came free, and the slow and fast lanes
passed the bench's 115-minute limit.

Two changes fix this. The write with de-emphasis off and its slice record left CI and
run only from `make lane-emph-off`, so every corner runs two transients. The slots
gave way to memory claims: a transient starts only where the memory that the kernel
reports free (`MemAvailable`) holds its expected peak, the part of their peaks that
lane transients already started have not taken yet (their claim less their resident
memory), and a 4 GB reserve for the other benches. The expected peak is the largest
that a whole-lane transient of the same run has reached, or before one has finished,
300 MB and 0.75 MB for each MOS device, which gives 3,633 MB for the 4,444 MOS devices
of the present decks (see the note on the lane's device count). In a short run at
typical on commit 53b375a (`HEISS_LANE_WORDS=4 signoff sim signoff/heiss.toml lane
--corner typical`) the write and read transients peaked at 3,509 and 3,513 MB. The rule that a corner
with a transient leaves room for a pair to every corner with none is kept, in
megabytes.

The write transient now runs 2.35 ns longer (87.35 ns against 85 ns), until its last
bit has passed the DRAM-model pin by one UI and a margin, so that the eye folds every
compared bit. No CI run has been made with these changes.

## Series-enable driver on KLU

With the series-enable driver (3,277 MOS devices in each lane transient) and the
transients back on KLU from the ramped start (note on the lane's cold start), the
clean-clone CI run of commit c4f671a took 6,546 s and 496 CPU-min in all processes, on
the 8-core machine with two other block simulations sharing it for most of the run.
The lane's CPU a corner, with its training:

| Corner | Lane in all | Training and records | Write transient | Read transient | Largest process |
|---|---|---|---|---|---|
| typical | 82.1 CPU-min | 18.0 CPU-min | 29.8 CPU-min | 34.3 CPU-min | 2,604 MB |
| slow | 76.4 CPU-min | 17.1 CPU-min | 23.4 CPU-min | 35.9 CPU-min | 2,603 MB |
| fast | 104.5 CPU-min | 20.8 CPU-min | 43.1 CPU-min | 40.7 CPU-min | 2,604 MB |

The memory claims held six lane transients at once with the other benches beside them,
and no process was killed. Against the plan's 45 CPU-min a corner and 2.5 GB a
process the lane is still about twice as costly and 4% too large, and the whole run is
2.5 times the 200 CPU-min that a 2-core machine could finish within CI's two hours. The
levers left are the devices that never switch in a lane (the three predrivers' stagger
banks, the Vref ladder's switches) and fewer devices in the serialiser, deserialiser and
delay line.
