# Merging the leg current steps

Each tap of `heiss_drv` has one buffer on each side, an input inverter (12/3 um) and an output inverter that drives the tap's gate node through one `res_high_po_0p35` resistor (1.2 um long on the pull-up side, 2 um on the pull-down side). The tap's fixed leg and its eight trim legs all hang on that node, whatever the code. A trim leg is a switching NMOS on the pad with an enable NMOS three times as wide on the rail, and the code bit drives the enable's gate directly. The tap's load therefore does not follow the trim code, and the leg gates switch at every edge. The driver has 252 MOS devices and 12 `res_high_po_0p35` resistors, against 641 MOS devices and 131 resistors (113 of them `res_xhigh_po_0p35`) in the driver with per-leg gate resistors, transmission gates and clamps described under "The per-leg driver" below.

The input stage is skewed (12 um PMOS, 3 um NMOS, so the tap input is still near 26 fF). Its output rises fast and falls slowly, so each tap lets go of its legs early and engages them late. In each transition the side that turns off then lets go before the other side engages. The output stage is a 10 um PMOS and a weak NMOS (0.7 um on the pull-up side, 0.8 um on the pull-down side), so the turn-off tails over the next tap. The shorter pull-up resistor lets the pull-up legs engage as fast as the pull-down legs let go.

## Results

`signoff sim signoff/heiss.toml drv --corner NAME` on commit f669319 (the slow run used `--out build/signoff-slow` because another run held the default folder) gives:

| Corner | Rising | Falling | Leg gate 20-80 edge | Code 0 pull-up/pull-down | Full code pull-up/pull-down | Tap 5 share pull-up/pull-down | Gate energy |
|---|---|---|---|---|---|---|---|
| typical | 1.145 | 1.191 | 71 to 126 ps | 85.5/85.0 ohm | 19.7/19.5 ohm | 10.5/10.1% | 809 fJ |
| slow | 1.175 | 1.185 | 81 to 174 ps | 134.3/132.9 ohm | 31.2/30.6 ohm | 11.6/11.4% | 752 fJ |
| fast | 1.190 | 1.191 | 63 to 104 ps | 58.2/58.6 ohm | 13.2/13.4 ohm | 4.4/6.8% | 874 fJ |

The gate energy per cycle at typical fell from 1263 fJ (commit 03374be, same bench) to 809 fJ, although every leg gate now switches, because the per-leg resistors, transmission gates and code inverters are gone and the leg gates are driven from one node. The pad capacitance with every leg off rose from 86.3 to 123.7 fF at typical, because the trim legs on the pad are wider to carry the enable's resistance. The tap input is 26.0 fF at typical (26.8 fF before).

Both slope ratios meet 1.2 at every sign-off corner, the falling edge with 0.009 to spare. The leg gate edge is longer than the 40 to 50 ps aim, which is open.

## What failed

The failed versions were run as scratch decks in the worktree's build folder: the sign-off corner's kit header, `ip/heiss_pad.sp`, the candidate driver and the body of `bench/drv.sp`. At typical the scratch deck of the version committed in a054afc read exactly what `signoff sim` read (1.1996 and 1.2358). Figures are rising/falling peak slope ratios.

### Shared node with a direct charge path

The first series-enable driver kept the old tap buffers (an 8/4 um output stage that charged the pull-up node straight and discharged it through a resistor, and a pull-down node with separate charge and discharge resistors) and enables twice the leg's width. At typical it gave 1.566/1.357 and 1.470/1.236 at slow, with the pull-up legs turning on in 31 to 34 ps. The pad capacitance rose to 147 fF. Enables three times the leg cut it to 124 fF.

Narrowing the pull-up output PMOS to 2, 3 and 4 um gave 1.354/1.192, 1.202/1.232 and 1.362/1.265 at typical. The 3 um version was committed in a054afc and read 1.200/1.236 at typical, 1.234/1.338 at slow and 1.354/1.398 at fast. The fast waveform showed slope peaks about 25% above their neighbours at the tap pitch, each where a tap's node started to move. The direct charge path gives each node its steepest slope at the start, and the gate overlap of the tap's legs couples that start into the pin. Grading the fixed legs from 120% to 80% of their mean gave 1.381/1.321 at fast, and equal fixed legs 1.336/1.260, against 1.338/1.267 with the 110% to 90% grading that is kept (all three on a version with a 3 um long pull-up discharge resistor and a 4 um pull-down charge PMOS), so the grading is not the lever here.

### One resistor for both directions

With the output stage's drains joined and one resistor to the node, edges of about 100 ps on both sides gave 1.319/1.284 at fast, and about 125 ps 1.338/1.339. Weaker output NMOS devices, which slow the turn-off, brought the falling edge to 1.174 but left the rising edge at 1.317. The fast waveform then had no ripple, but its slope grew across the edge, from 10 to 15 mA/ns over the first taps to 20 to 27 mA/ns over the last. The legs of the side that turns off still conduct while the first taps of the other side engage, so the first taps move the pad less. A 10 um pull-up output PMOS gave 1.279/1.241 at fast, 1.234/1.130 at typical and 1.154/1.176 at slow.

### Skewed input stage

The 12/3 um input stage delays the engaging side behind the side that lets go. More skew (13/2 um) gave 1.301/1.174 at fast, and the reverse (8/7 um) 1.400/1.295. A 16 um output PMOS on top of the skew gave 1.269/1.229 at fast. A 1.5 um pull-down output NMOS gave 1.252/1.144 at fast but 1.258/1.179 at slow (`signoff sim` on an uncommitted tree), and was not kept. The version with a 2 um pull-up resistor on both sides (commit b6b1bb3) read 1.214/1.176 at typical, 1.196/1.180 at slow and 1.262/1.151 at fast (`signoff sim`), so its rising edge still missed at typical and fast.

### Pull-up resistor

Shortening the pull-up resistor from 2 um to 1.5, 1.2, 1.0 and 0.6 um gave 1.225/1.177, 1.190/1.191, 1.180/1.201 and 1.227/1.221 at fast (scratch). The 1.0 um resistor with a 0.5 um pull-up output NMOS gave 1.180/1.193 at fast but 1.152/1.201 at typical and 1.176/1.216 at slow. The 1.2 um resistor met both edges at all three corners and was kept.

## Known limits

The falling edge meets 1.2 with less than 0.01 to spare at every sign-off corner, and at the crossed corners the rising edge reads 1.202 to 1.236 and the falling edge up to 1.210 (see "Driver at the crossed corners"). The leg gate edges (63 to 174 ps) are longer than the 40 to 50 ps aim, because every version with shorter edges gave larger slope ratios. The slope ratio moves by several hundredths for a change of one device width in the tap buffer, so the tap buffer should be sized again once the predriver's own tap edges are in the bench.

## The per-leg driver

This section describes the driver before the series enables (commit 03374be and earlier).

Each tap of the per-leg driver had its own buffer (a 10/5 um inverter that loads the tap with about 27 fF, then an 8/4 um stage) that drives a shared node for the tap's nine legs. Every leg gate sits behind its own xhigh_po resistor sized for about 28 ps with that leg's gate, and a trim leg reaches the shared node through a 1 um transmission gate that its code bit opens. A code inverter drives the gate's PMOS and a clamp that holds the gate of an off leg at ground, so an off leg never switches. A trim leg costs six MOS devices (seven before). The driver has 641 MOS devices and 131 resistors (736 MOS devices before the shared nodes, and 636 MOS devices and 126 resistors before the further attempts below).

### What failed

The failed versions were run in scratch transient decks that carry the tap sources, load and slope measurement of `bench/drv.sp`, at the code nearest 50 ohm. With a sharp shared node and only the per-leg resistor, typical gave a pin-current peak slope of 1.29 and 1.41 times its mean (rising and falling), and a 45 ps resistor did not help (1.31 and 1.38). A second pole in every leg (kit MIM between two resistors) removed the ripple but gave 1.29 to 1.52 on the rising edge at typical, slow and fast.

There are two causes. An RC edge turns a leg's current on or off abruptly, because the leg conducts only above its threshold (about 0.45 V, and 0.7 V for a pull-up whose source is the pad), so each tap still adds a step. The second cause is the order of the two sides. A leg that turns off loses current from the first picosecond of its falling gate, while a leg that turns on conducts only after its gate has climbed a third of the swing. Within each tap the pull-down therefore lets go before the pull-up takes over, the sum of the two conductances dips, and the slope of the pad voltage bunches into the second half of the sequence. Slowing the turn-off by per-leg rise and fall resistors (kit resistors through a split transmission gate) did not fix it: the slope stayed 1.3 to 1.6.

### Fix

The tap buffer now discharges its legs through a shared high_po resistor (4.5 kohm on the pull-up side, 2.5 kohm on the pull-down side) and the pull-down side also charges through 1.5 kohm. The resistor limits the tap's whole gate current, so the tap's legs let go together and late, and the turn-off overlaps the next tap's turn-on. With this, `bench/drv.sp` gives the ratios below (`signoff sim signoff/heiss.toml drv` at each corner).

| Corner | Rising | Falling | Leg gate 20-80 edge |
|---|---|---|---|
| typical | 1.193 | 1.165 | 40 to 173 ps |
| slow | 1.239 | 1.229 | 52 to 286 ps |
| fast | 1.266 | 1.106 | 31 to 99 ps |

The limit of 1.2 is met at typical only. The rising edge misses by 3% at slow and 6% at fast.

The resistor values were changed later, and the present figures are in the last table below.

### Further attempts

Three more schemes were tried for the three misses. Each was run first in a scratch copy of the driver with a scratch transient deck that carries the tap sources, load and pad of `bench/drv.sp` at the code the corner trains to (pull-up 22 and pull-down 21 at typical, 41 and 40 at slow, 6 and 6 at fast). That deck takes the slope ratio from its written waveform and reads within 0.005 of the bench (1.236 and 1.229 at slow and 1.268 and 1.101 at fast for the committed driver). Its figures are marked "scratch" below. Resistor values are the kit's at the typical corner.

#### Discharge that follows the code

The first scheme was the lever named in the old known limits, a discharge resistance that scales with the number of legs that are on. Any such network gives one resistance at each corner's trained code, so it was bounded in the scratch copy by setting the shared resistors per corner instead of building per-leg resistors (which would also have cost about 100 resistors). The slow corner got the lower values that its code 40 would give, and the fast corner a higher and, for comparison, a lower pull-down discharge.

| Corner | Pull-up discharge | Pull-down charge | Pull-down discharge | Rising (scratch) | Falling (scratch) |
|---|---|---|---|---|---|
| slow | 4.5 kohm | 1.5 kohm | 2.5 kohm | 1.236 | 1.229 |
| slow | 2.95 kohm | 1.26 kohm | 1.86 kohm | 1.238 | 1.209 |
| slow | 2.16 kohm | 1.06 kohm | 1.46 kohm | 1.228 | 1.227 |
| slow | 1.56 kohm | 1.16 kohm | 1.06 kohm | 1.265 | 1.205 |
| fast | 4.5 kohm | 1.5 kohm | 1.76 kohm | 1.362 | 1.101 |
| fast | 4.5 kohm | 1.5 kohm | 3.94 kohm | 1.304 | 1.102 |

No value brings the slow rising edge under 1.2. At fast the committed 2.5 kohm is already the best pull-down discharge for the rising edge, and the longer release that the code scaling gives makes it worse. The rising edge follows the pull-up legs as they engage rather than any release. Moving the pull-down taps 20 ps earlier or later in the scratch deck changed the slow rising ratio by 0.013 at most (1.249 and 1.244), and per-leg gate resistors 0.6 to 1.5 times as long, or a 1.26 kohm pull-up charge resistor, left it between 1.228 and 1.296. The scheme was dropped.

#### Wider trim switches and a late third on each fixed pull-up leg

At slow, a trim leg's gate reached 50% of its swing 32 ps after the fixed leg's gate on the same tap, and 80% 51 ps after it. The minimum PMOS of the transmission gate passes the top of the swing weakly at 125 C and 1.71 V, and a pull-up leg conducts only near the top because its source is the pad. At code 41 the trim legs carry about 60% of the drive, so the trim current of every tap came late and the slope bunched in the second half. At fast the fixed legs carry most of the drive, each fixed leg's current rose in about 25 ps, and the slope rippled at the 45 ps tap pitch.

The second scheme widened both devices of every trim leg's transmission gate to 1 um. It split each fixed pull-up leg on taps 0 to 4 into two thirds with the old gate RC and one third with twice that RC, which engages about half a tap later. It also lowered the pull-up discharge resistor to 2.95 kohm and the pull-down charge resistor to about 1 kohm (high_po, 0.69 um wide in the driver). The wider switches alone gave 1.165 rising but 1.276 falling at slow (scratch), because the trim gates now discharge with the shared node as one load on the shared resistor, and the lower discharge resistor recovers most of that. Removing the pull-down charge resistor, tried later with the grading below, gave 1.372 falling at fast (scratch), because the pull-down legs then engage as sharply as the pull-ups.

| Corner | Rising (scratch) | Falling (scratch) |
|---|---|---|
| typical | 1.171 | 1.170 |
| slow | 1.159 | 1.200 |
| fast | 1.210 | 1.109 |

The fast rising edge still missed, with the slope growing from 0.98 to 1.21 times its mean across the edge, and the slow falling edge sat on the limit.

#### Graded fixed legs

The legs of the other side are still on while the first taps switch. In the middle of the rising edge at fast the fixed pull-down legs carried up to 1 mA of the pull-up current, so the first taps add less to the pin current than the last ones and the slope grows across the edge. The third scheme keeps the second and grades the fixed legs of taps 0 to 4 on both sides from 110% to 90% of their former width in steps of 5%, with each gate resistor scaled to keep its RC. The total width is unchanged, so the impedance rows hold. A step of 4% gave 1.167 rising and 1.135 falling at fast (scratch), and 5% was kept for the margin on the slow falling edge.

This is the driver in `ip/heiss_drv.sp` now. `signoff sim signoff/heiss.toml drv` gives the figures below at each corner.

| Corner | Rising | Falling | Leg gate 20-80 edge | Code 0 pull-up/pull-down | Full code pull-up/pull-down | Tap 5 share pull-up/pull-down |
|---|---|---|---|---|---|---|
| typical | 1.147 | 1.167 | 47 to 169 ps | 85.3/85.0 ohm | 26.1/26.0 ohm | 8.96/8.86% |
| slow | 1.148 | 1.186 | 68 to 283 ps | 135.3/132.9 ohm | 41.7/41.4 ohm | 11.18/11.15% |
| fast | 1.174 | 1.152 | 35 to 93 ps | 57.7/58.6 ohm | 17.5/17.7 ohm | 7.23/6.88% |

The wider switches add gate and junction charge. The gate energy per cycle went from 1042 to 1263 fJ at typical (1134 to 1445 fJ at slow, 980 to 1124 fJ at fast), and the pad capacitance with every leg off went from 84.1 to 86.3 fF at typical. The tap input capacitance is unchanged at 26.8 fF.

### Known limits

Of the sign-off corners the slow falling edge has the least margin (1.186), and of the crossed corners ff_passives_high's falling edge (1.1996, see "Driver at the crossed corners"). The shared resistors still see every leg that is on, so the turn-off still lengthens with the code (283 ps on a pull-up gate at slow), and you should not read `gate_edge_ps` as a per-leg RC figure. The first scheme above shows that a discharge that follows the code would not have helped.
