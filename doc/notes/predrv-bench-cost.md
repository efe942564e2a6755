# Predriver bench over its CPU budget

`bench/predrv.sp` runs nine transients on the predriver loaded with the real driver (eight stagger codes of 4 ns and a 7.2 ns function check). It takes 2.7 to 3.3 CPU-min at typical and slow, about 5 CPU-min at fast and 9 CPU-min at ff_passives_high, against 2 CPU-min for a block bench. At fast (-40 C) every one of the nine operating points needs gmin stepping, and the operating point then costs more than the transient that follows it (3100 of 4755 Newton iterations for one code, `rusage` in a scratch copy of the bench at fast). A shunt of 1e12 ohm on every node (`.option rshunt`) left the iteration count unchanged, and the cause is not known yet.

The bench has not been cut yet. One transient that steps the code between bursts would compute the operating point once and save about half of the fast corner's time.
