# Delay line rise and fall symmetry

The line is two halves of eight loaded stages with an inverter between them, behind two input inverters and ahead of one output inverter. Every node pair carries the same load at every code, so the rise and fall errors of the stages inside a half cancel. The ends of a half do not cancel. The first loaded stage is driven by a sharp edge, the inverter after the last loaded node by a slow one, and the resulting error grows with the load.

## Error growing with code at the slow corner

With a single chain of 16 loaded stages, a scratch deck of `bench/delay.sp` at slow (codes 0 to 2, 62 and 63) gave rise minus fall delay of +2.7 ps at code 0, -9.5 ps at code 62 and -14.2 ps at code 63. Resizing the output inverter only traded the slope for an offset. With a 1/1.5 µm output inverter the same deck gave +21 ps at code 0 and +17 ps at code 62.

The inverter between the halves fixes this. The second half sees each input edge with the opposite polarity, so its sharp-edged entry and slow-edged exit undo the first half's. The middle inverter is the same size as the output inverter, and both drive about 10 fF. A second input inverter keeps `out` in phase with `in`, and its 2.8 µm PMOS trims the remaining offset. The same scratch deck at slow then gave -2.9 ps at code 0 and -4.1 ps at code 62.

## Unpaired units at odd codes

When the fine bits switched whole units, every odd code left one unit without a partner on the opposite-polarity node, which added about 4.6 ps of duty error at slow. Each fine step now switches a pair of half cells on adjacent nodes, so every code is balanced. The full 64-code run of `bench/delay.sp` prints duty_error_ps = 5.4 at typical, 5.3 at slow and 3.5 at fast.
