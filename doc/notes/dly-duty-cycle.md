# Delay line duty cycle and slow-corner pulse loss

## NMOS switch loads the edges unequally

The first cell placed a whole MIM unit behind an NMOS switch on one node. The plate follows a rising node only up to VDD minus a threshold, so a rising node moves about three times the charge of a falling one. At the typical corner a single cell added 28 ps to one edge and 8 ps to the other, which gives about 20 ps of duty-cycle error at every odd code (scratch deck of `bench/delay.sp`, first pulse after DC).

Each unit cell was then split into two halves on adjacent nodes of opposite polarity, both switched by the same thermometer bit, so that every edge saw one rising and one falling half. The present line keeps that balance in another way. A fine step switches a pair of half cells on adjacent nodes, and a coarse group puts one unit on every node of a set of node pairs (see "Delay line decoding, steps and bench time").

## Cap on the node with the switch to ground

Putting the MIM on the node and the NMOS switch between the plate and VSS gives a full plate swing, but an off cell leaves the plate floating. After a static input the first falling edge drives the plate below VSS and the off switch conducts. At the typical corner, code 0, the rising delay read 1085 ps against 750 ps falling (scratch deck of `bench/delay.sp`). The arrangement was dropped at the time. The present cell uses it again with a minimum PMOS bypass from the plate to the node, which keeps an off plate at its node's level (see "Delay line switch cell").

## Duty-cycle error from the stage ratio

With split cells the error still grew with code and depended on the stage's PMOS width (scratch deck of `bench/delay.sp`, code 63, typical, 16 stages, 1.6 um MIM halves): 27 ps at Wp = 3 um, 21 ps at 4 um, 12 ps at 6 um, 2 ps at 8 um. A wider switch raised it (37 ps at 1.5 um). The stage was set to 2/8 um with 0.84 um switches, and the bench measured the third of three 1 GHz cycles, because the first edges after a static input saw plates charged for longer than half a period.

Both have since changed. The present stage is 2/6 um, and the line is two halves with an inverter between them, so that the second half undoes the first half's rise and fall error (see "Delay line rise and fall symmetry"). `bench/delay.sp` now measures the first falling and second rising edge of every code and prints the largest difference between the rising and falling delays as `duty_error_ps`. It is 5.44 ps at typical, 5.34 ps at slow and 3.49 ps at fast (`signoff sim signoff/heiss.toml delay`, see "Delay bench: lost edges read as a sentinel"), and 3.8 to 6.6 ps at the four crossed corners (see "Crossed corners of the clock, serialiser, delay, sampler, Vref and supply blocks").

## Pulse loss at the slow corner

At the slow corner, codes 62 and 63, the 16-stage line with the NMOS series switch swallowed the first two 500 ps pulses and shortened the third to about 260 ps, so the measurement failed there. A 32-stage line with the same cells also failed at slow and raised the typical error to 35 ps at code 63. The range figures below are for that 16-stage line.

| Corner | Code 0 rise/fall (ps) | Code 63 rise/fall (ps) | Range (ps) |
|---|---|---|---|
| typical | 659 / 659 | 1478 / 1465 | 819 |
| fast | 505 / 507 | 1113 / 1102 | 608 |
| slow | 877 / 875 | measurement fails | none |

These came from a scratch deck of `bench/delay.sp` run on codes 0, 1, 62 and 63 only. A rerun with `ngbehavior=hsa` gave the same figures at fast (504 / 506 ps at code 0, 1111 / 1099 ps at code 63) and the same pulse loss at slow from code 62.

The NMOS series switch was later replaced by a switch from the plate to VSS, which ends the pulse loss (see "Delay line switch cell").

## Uneven steps at row boundaries

The full 64-code run of `bench/delay.sp` at the typical corner on that line printed range_ps = 819, max_step_ps = 21.3, min_step_ps = 7.8 and duty_error_ps = 23.5, and took 417 CPU seconds. The largest steps and errors fell at codes 32, 40, 48 and 56, where the new cell landed on the first node pair. That pair's rising half was driven from the input buffer's edge rather than a loaded stage's, so the cell added 21 ps to the rising delay and 10 ps to the falling one. The run time was far above the two-minute budget because the 63 static decoder gates cost about 85% of each time step.

The two halves of the present line remove the edge effect at the first node pair (see "Delay line rise and fall symmetry"), and the segmented decoder removes the 63 gates (see "Delay line decoding, steps and bench time").
