# Merging the leg current steps

Each tap of `heiss_drv` now has its own buffer (a 10/5 um inverter that loads the tap with about 27 fF, then an 8/4 um stage) that drives a shared node for the tap's nine legs. Every leg gate sits behind its own xhigh_po resistor sized for about 28 ps with that leg's gate, and a trim leg reaches the shared node through a minimum transmission gate that its code bit opens. A code inverter drives the gate's PMOS and a clamp that holds the gate of an off leg at ground, so an off leg never switches. A trim leg costs six MOS devices (seven before) and the driver 636 (736 before).

## What failed

The failed versions were run in scratch transient decks that carry the tap sources, load and slope measurement of `bench/drv.sp`, at the code nearest 50 ohm. With a sharp shared node and only the per-leg resistor, typical gave a pin-current peak slope of 1.29 and 1.41 times its mean (rising and falling), and a 45 ps resistor did not help (1.31 and 1.38). A second pole in every leg (kit MIM between two resistors) removed the ripple but gave 1.29 to 1.52 on the rising edge at typical, slow and fast.

There are two causes. An RC edge turns a leg's current on or off abruptly, because the leg conducts only above its threshold (about 0.45 V, and 0.7 V for a pull-up whose source is the pad), so each tap still adds a step. The second cause is the order of the two sides. A leg that turns off loses current from the first picosecond of its falling gate, while a leg that turns on conducts only after its gate has climbed a third of the swing. Within each tap the pull-down therefore lets go before the pull-up takes over, the sum of the two conductances dips, and the slope of the pad voltage bunches into the second half of the sequence. Slowing the turn-off by per-leg rise and fall resistors (kit resistors through a split transmission gate) did not fix it: the slope stayed 1.3 to 1.6.

## Fix

The tap buffer now discharges its legs through a shared high_po resistor (4.5 kohm on the pull-up side, 2.5 kohm on the pull-down side) and the pull-down side also charges through 1.5 kohm. The resistor limits the tap's whole gate current, so the tap's legs let go together and late, and the turn-off overlaps the next tap's turn-on. With this, `bench/drv.sp` gives the ratios below (`signoff sim signoff/heiss.toml drv` at each corner).

| Corner | Rising | Falling | Leg gate 20-80 edge |
|---|---|---|---|
| typical | 1.193 | 1.165 | 40 to 173 ps |
| slow | 1.239 | 1.229 | 52 to 286 ps |
| fast | 1.266 | 1.106 | 31 to 99 ps |

The limit of 1.2 is met at typical only. The rising edge misses by 3% at slow and 6% at fast.

## Known limits

The gate edge is no longer 40 to 50 ps. The shared resistor sees every leg that is on, so the turn-off lengthens with the code, and the slow corner, which trains to code 40 or so, has the longest edges (286 ps on a pull-up gate). The edge follows the code rather than the MOS corner, but you should not read `gate_edge_ps` as a per-leg RC figure. The tap buffers are MOS, so at fast the shared node is sharper, which is why the fast rising edge misses most. A discharge resistance that scales with the number of legs on would keep the edge independent of the code. It was not tried.
