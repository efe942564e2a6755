# Predriver stagger bank too narrow for the corners

The tap-0-to-tap-5 sequence is set by the switched load on the tap nodes, so it follows the corner. On this predriver the sequence at a fixed code is 2.2 times longer at slow than at fast (226 ps against 102 ps at code 0, mean of the four sequences in `bench/predrv.sp`). The bank must therefore span about 2.9 from its shortest to its longest code: the shortest code must stay below 250 ps at slow, and the longest must reach about 300 ps at fast.

A plain binary bank cannot do that with steps of 1.2 or less. With three plates added in binary order, every odd code adds the same smallest plate, so the steps shrink as the load grows and the longest code ends at about 2.5 times the shortest when no step exceeds 1.19. The first 3-bit bank was sized that way and gave 2.27 at typical (scratch deck of `bench/predrv.sp` at typical, codes 0 and 7).

The code is now decoded into four plate selects, and every tap node that carries the bank holds one plate per select. Tap k carries k units on each of its two delay nodes, merged with `m=k` on the kit devices.

| Select | Codes | Plate per unit and node |
|---|---|---|
| `f1` | 1, 3 | 2.0 fF, first node only |
| `f2` | 2, 3, 6 | 2.4 fF |
| `f3` | 4, 7 | 6.1 fF |
| `f4` | 5, 6, 7 | 8.1 fF |

The fixed part of a unit is 4.6 fF per node plus the switch junctions. Code 3 falls short of an even step because it is the sum of the two smallest plates, and the other steps lie between 1.15 and 1.20.

## Switch size

With every plate behind a minimum transmission gate (0.42 um each side), the two large plates counted for only about 0.74 of their size, because the switch resistance shielded them from the node. At typical code 4 then gave a shorter sequence than code 3 (245 ps against 247 ps, scratch deck at typical). The switch widths now grow with the plate (0.6 and 0.84 um NMOS, 1.3 and 1.8 um PMOS for the two large plates).

Wider PMOS switches also made the falling tap sequences longer than the rising ones, because a rising node drags a selected plate along more readily than a falling one. With the PMOS switch at 2.2 times the NMOS on every plate, the falling sequence at typical code 7 was 41 ps longer than the rising one. The two small plates now have PMOS switches of 0.42 and 0.6 um, and the largest difference between rising and falling sequences at typical is 13 ps.

## Shared tap gate

The tap input gates are now shared, one for taps 0 to 4 and one for tap 5 on each side, which removes 80 MOS devices from the 12 taps. A shared gate that drove the five first stages directly (about 60 fF) rose in about 0.6 ns at slow, and tap 5 missed the second high bit of the burst (`put5` stayed low after 3.5 ns in a scratch run of `bench/predrv.sp` at slow, code 0). Each shared gate now drives its taps through a two-inverter buffer, and tap 5's gate carries four dummy first-stage inputs so that it sees the same load as the gate of taps 0 to 4.
