# Write at the slow corner

The only whole-lane transient that has finished so far is the slow corner's write
with de-emphasis off. It ran in the `lane` bench of `bash .ci/run` on commit 64ad92e
(the last commit whose sign-off configuration held the lane), took 39 CPU-min for the
82 ns write burst, and was then measured with the lane's own functions from its raw
file. The write has seven neighbours switching and both strobe copies running. The
codes that the lane picked at slow are trim 39 for both sides (50.1 and 49.8 ohm) and
stagger 0 (223 ps from tap 0 to tap 5).

| Figure | Value | Limit |
|---|---|---|
| Write eye height at the DRAM-model pin | 108.1 mV | at least 110 mV |
| Write eye width | 0.84 UI | at least 0.6 UI |
| Write bits compared, errors | 136, 0 | |
| On-die VDDQ peak-to-peak against bench ground | 45.9 mV | at most 50 mV |
| On-die VSS peak-to-peak against bench ground | 49.3 mV | at most 50 mV |
| On-die VDDQ to VSS peak-to-peak | 17.9 mV | |
| Write energy per DQ bit, all three write paths | 9.7 pJ | at most 10 pJ (held at typical) |

The eye is 1.9 mV short of the row. The channel's own ceiling with an ideal driver is
128.2 mV, so the staggered ramp, the rails and the trim cost about 20 mV. The next
lever is de-emphasis, whose run at slow had not finished when these figures were
written, and after it the stagger code (a sequence nearer 200 ps at slow) and the
decoupling's damping. The rail figures are within 1 to 4 mV of the limit, so any
change to the stagger must be checked against them at the fast corner.
