# Resolve transient that stalled at typical

With the series-enable replicas and the 0.375 mV trip ramp, `signoff sim signoff/heiss.toml zq --corner typical` stopped at its 30 minute time-out in the bench's last transient, the resolve check at pull-up code 48 over pull-down code 0. That run simulated the schematic of `heiss_drv`. Slow and fast finished in about 2.5 CPU-min.

## Cause

The stall came from the driver that the bench holds beside the replicas, not from the ZQ circuit. The bench drives `heiss_drv` with its data low on the pull-down side (`pdt` at 0 V) and its enables on the replicas' code nets. At pull-down code 0 every pull-down leg and its enable are then off together, so the 48 stack nodes between them (`pdx0` to `pdx47`) float, each held only by the leakage of two off devices and a few femtofarads of junction. During the trip transient at code 18, 30 of them float as well.

Such nodes make the transient's Newton iterations depend on their own history. The same deck behaved as follows on a scratch copy of the typical deck with the schematic driver:

| Scratch run | Last resolve transient |
|---|---|
| Whole bench, unchanged, paused after 150 points | reached 75 ns in 592 iterations (3.3 CPU-s), then ran 5 more CPU-min without 150 more points, and was stopped |
| Whole bench, unchanged, paused at 79.9 ns instead | finished at 281 points |
| That transient alone from its operating point, or after the code-0 resolve | finished in 1618 iterations (12 CPU-s) |
| Whole bench, 1 Gohm from each `pdx` node to ground (diagnostic only) | finished in 1606 iterations (11 CPU-s) |
| Whole bench, driver's pull-down enables held on | finished in 1448 iterations (7 CPU-s) |

The stall therefore followed the state that the earlier transients left, and a pause at another time point was enough to avoid it, as a defined path on the floating nodes was. The unchanged bench with the extracted driver (after `make layout`) finished at typical in about 3 min of wall time, but its stack nodes float in the same way. The ZQ block itself has no floating node in this state, because its replica legs' gates are tied on at VDD, so every stack node of a replica reaches the replica's node through its leg.

In the slice the stack nodes float whenever a disabled leg's data is low. They drive no gate, so no circuit fault results, and the driver was not changed.

## Fix

`bench/zq.sp` holds the driver's 48 pull-down enables on from their own source (`Vdrv_pdc`) instead of the replicas' pull-down code. With the pull-down data low the legs stay off, so the driver current that the pull-up code search reads changes by the off legs' leakage alone, and every stack node is held at ground through its enable. The replicas still see both code ends at both selects, and the resolve check is unchanged.

## Results

`signoff sim signoff/heiss.toml zq --corner NAME` in worktree `wt-zqstall` on commit eb7d9dd, with the extracted driver (`make layout` first). CPU is the user time of the whole `signoff sim` command.

| Corner | Code | Replica tracking | Divider error | Straight | Swapped | Mean | Resolve pin, node | CPU |
|---|---|---|---|---|---|---|---|---|
| typical | 18 | 0.31% | 0.00001% | -0.49 mV | -0.49 mV | -0.49 mV | 1, 1 | 3.0 min |
| slow | 33 | -0.57% | -0.00003% | -0.51 mV | -0.51 mV | -0.51 mV | 1, 1 | 2.8 min |
| fast | 4 | 1.62% (missed) | 0.00001% | +0.08 mV | +0.08 mV | +0.08 mV | 1, 1 | 6.3 min |

With the schematic driver, a scratch copy of the same bench at typical read code 18, 0.20% tracking, -0.49 mV straight, swapped and mean, and 1, 1 at both selects, in 2.7 CPU-min.

The replica tracking row misses at fast with the extracted driver. The pull-up code search picks code 4 there (50.73 ohm), and the same 1.615% came from the unchanged bench on a scratch copy of the fast deck (operating point and code sweep only), so the miss does not come from this fix. With the schematic driver the fast corner picked code 5 and read 0.24% (Ramp step of the ZQ bench, Results). The fast run also took 6.3 CPU-min against about 2.6 CPU-min with the schematic driver. The unchanged bench on the same fast deck with the extracted driver took 330 CPU-s of analysis, most of it in the trip transient (39,509 iterations for 4440 points), so that cost also comes with the extracted driver and not with this fix. Its cause was not followed.
