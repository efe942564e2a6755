# Delay line duty cycle and slow-corner pulse loss

## NMOS switch loads the edges unequally

The first cell placed a whole MIM unit behind an NMOS switch on one node. The plate follows a rising node only up to VDD minus a threshold, so a rising node moves about three times the charge of a falling one. At the typical corner a single cell added 28 ps to one edge and 8 ps to the other, which gives about 20 ps of duty-cycle error at every odd code (scratch deck of `bench/delay.sp`, first pulse after DC).

Each unit cell is now split into two halves on adjacent nodes of opposite polarity, both switched by the same thermometer bit. Every edge then sees one rising and one falling half.

## Cap on the node with the switch to ground

Putting the MIM on the node and the NMOS switch between the plate and VSS gives a full plate swing, but an off cell leaves the plate floating. After a static input the first falling edge drives the plate below VSS and the off switch conducts. At the typical corner, code 0, the rising delay read 1085 ps against 750 ps falling. This arrangement was dropped.

## Residual duty-cycle error from stage ratio

With split cells the error still grew with code and depended on the stage's PMOS width (code 63, typical, 16 stages, 1.6 um MIM halves): 27 ps at Wp = 3 um, 21 ps at 4 um, 12 ps at 6 um, 2 ps at 8 um. A wider switch raised it (37 ps at 1.5 um). The stage is now 2/8 um with 0.84 um switches. The bench measures the third of three 1 GHz cycles, because the first edges after a static input see plates charged for longer than half a period.

## Open: pulse loss at the slow corner

At the slow corner, codes 62 and 63, the 16-stage line swallows the first two 500 ps pulses and shortens the third to about 260 ps, so the measurement fails there. A 32-stage line with the same cells also failed at slow and raised the typical error to 35 ps at code 63. The range figures below are for the 16-stage line.

| Corner | Code 0 rise/fall (ps) | Code 63 rise/fall (ps) | Range (ps) |
|---|---|---|---|
| typical | 659 / 659 | 1478 / 1465 | 819 |
| fast | 505 / 507 | 1113 / 1102 | 608 |
| slow | 877 / 875 | measurement fails | none |

These came from a scratch deck of `bench/delay.sp` run on codes 0, 1, 62 and 63 only. A rerun with `ngbehavior=hsa` gave the same figures at fast (504 / 506 ps at code 0, 1111 / 1099 ps at code 63) and the same pulse loss at slow from code 62.

The NMOS series switch was later replaced by a switch from the plate to VSS, which ends the pulse loss (see Delay line switch cell).

## Open: uneven steps at row boundaries

The full 64-code run of `bench/delay.sp` at the typical corner printed range_ps = 819, max_step_ps = 21.3, min_step_ps = 7.8 and duty_error_ps = 23.5, and took 417 CPU seconds. The largest steps and errors fall at codes 32, 40, 48 and 56, where the new cell lands on the first node pair. That pair's rising half is driven from the input buffer's edge rather than a loaded stage's, so the cell adds 21 ps to the rising delay and 10 ps to the falling one. An unloaded stage pair ahead of the first loaded pair should remove it. The run time is far above the two-minute budget because the 63 static decoder gates cost about 85% of each time step.

The two halves of the present line remove the edge effect at the first node pair (see Delay line rise and fall symmetry), and the segmented decoder removes the 63 gates (see Delay line decoding, steps and bench time).
