# Lane run time against CI

After the fixes in the lane simulation cost note, the whole lane still runs far
longer than CI can take. In the run of `bash .ci/run` on commit 64ad92e (the last
one that held the lane), every corner's sweeps and records finished within 17
minutes of wall time, but the lane transient at the slow corner with de-emphasis off,
which stops after the write burst at 82 ns, had not finished after 38 CPU-min. The
whole 168 ns lane is therefore well over an hour of CPU a corner. Each lane process
also held 4.2 GB of memory from its start, and four of them at once (three corners
and the slow corner's second write) filled 17 GB of the machine's 24 GB. An earlier
run, before the lane kept only its measured vectors, was stopped by the kernel for
lack of memory.

The lane now runs by `make lane` and through `bench/lane.toml`, and
`signoff/heiss.toml` does not list it, so its rows stand in `signoff/pending`. The
next levers, in order of gain:

- The three driver instances hold a third of the lane's devices. A final gate built
  as a NOR of the inverted tap and the inverted code bit needs four devices instead
  of six, which removes about 190 devices from each driver.
- The neighbours' B-source tables are the likely cause of the 4.2 GB start. A
  coarser table where the neighbour current is smooth would cut it.
- The lane's write and read bursts can be run as two transients at once. That
  halves the wall time, but it loses the turnaround inside one transient, which
  the lane must keep.
