# Leg geometry scan without the kit start-up file

A first scan of single legs at slow and fast gave a slow/fast current ratio of 5.3 for a 5 um leg in four fingers, against 2.3 to 2.7 for every other geometry. The scratch decks ran without `set ngbehavior=hsa`, so ngspice picked the model bin from the total width while the device used the finger width, and the ff and ss corner shifts landed on the wrong bin.

The run folder now carries a `.spiceinit` with `set ngbehavior=hsa`, as the sign-off tool's own start-up file does. With it the same leg reads a ratio of 2.49 and the spread with finger width is smooth. Every leg size in `ip/heiss_drv.sp` was set with that start-up file.
