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

## Bypass without its reference run

The lane runs with BSIM4 bypass, because without it the slowest corner's transients
would not finish within CI's 120 minutes. The plan allows bypass only where a
reference run at typical (10 ps maximum step, reltol 1e-3) holds the rail and eye
figures within 2 mV, and that comparison has not been made:

- The reference write transient at reltol 1e-3 under gear integration stopped at
  1 ps with a time step too small (node `d0`), on the cold start from the rails.
- A run without bypass at reltol 2e-3 reached 18 CPU-min of its transients and was
  then stopped, to leave the machine's memory slots to the CI run.

The item stands in the pending list until a reference run that starts, and a run
without bypass, are compared.
