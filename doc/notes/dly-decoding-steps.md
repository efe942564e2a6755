# Delay line decoding, steps and bench time

The six code bits are split into two 3-bit thermometer decoders of 38 devices each. Coarse line k switches a group of eight unit cells, one on every node of a node set. The sets are the node pairs 1-2, 5-6, 9-10 and 13-14, and the pairs 3-4, 7-8, 11-12 and 15-16, and the coarse groups alternate between them. Fine line k switches a pair of half cells on one node pair, and the seven fine pairs alternate between the sets and between the halves of the line. Code k switches in exactly k units, and each node carries the same load as in the first cut's fully decoded line. The device count fell from 610 MOSFETs and 128 MIM capacitors to 256 MOSFETs and 70 MIM capacitors.

## Large steps where a coarse group comes in

The fine cells were first whole units on the same set as coarse group 0. At the codes where the fine cells drop out and a group on the other set comes in, `bench/delay.sp` at the slow corner printed steps of 31.0 ps (code 16) and 30.2 ps (code 32) against an average of 23.4 ps, and max_step_ps = 31.0. The delay that a unit adds depends on the load on its neighbouring nodes, and at those codes two units of load moved from one set to the other. With the fine pairs spread over both sets the imbalance between the sets is never more than one unit. The half cells are 4% smaller than half a unit so that at slow a fine step matches a coarse unit. At typical and fast the fine steps come out slightly smaller, so the step at each coarse boundary is the largest (20.4 ps at typical and 15.9 ps at fast).

## Bench time

The first cut's 64-code run took 417 CPU seconds at typical, and its 63 static decoder gates took most of each time step. The bench measures the first falling and the second rising edge of a strobe that starts low, and every code now runs to the same fixed stop time (see Delay bench: lost edges read as a sentinel). The first edge after the static input is at most 18 ps late (slow, code 63). The time step limit is 15 ps, and against a 5 ps limit it moved the delays by about 2 ps and the steps by under 0.4 ps in a scratch run at slow.

## Results

These are `signoff sim signoff/heiss.toml delay --corner NAME` runs of `bench/delay.sp` with its fixed stop time, on the line in this state. They agree with the runs of the earlier deck to 0.3 ps.

| Corner | Code 0 rise/fall (ps) | range_ps | max_step_ps | min_step_ps | duty_error_ps |
|---|---|---|---|---|---|
| typical | 843.5 / 846.7 | 968.8 | 20.4 | 11.6 | 5.4 |
| slow | 1128.6 / 1132.7 | 1477.5 | 25.3 | 21.2 | 5.3 |
| fast | 641.8 / 643.8 | 612.4 | 15.9 | 7.5 | 3.5 |

The first output pulse after the static input stays within 13 ps of 500 ps at every code and corner.
