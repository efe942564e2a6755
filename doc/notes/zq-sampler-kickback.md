# Sampler trip behind the select switches

In the first `heiss_zq` the sampler's inputs had no capacitance of their own beyond the switches. On the trim deck at typical and slow, with the ZQ pin forced by a bench ramp through 1 ohm, `cmp` never changed while the pin swept ±20 mV around the divider, straight or swapped. It changed only when `swap` did. The decision therefore followed the switch path, not the pin.

The cause is the sampler's kickback. Behind the switches the pin side is stiff (1 ohm at the bench, 25 to 50 ohm in use) while the divider side is a 2.7 kohm source with its 0.8 pF filter, so the charge that the input pair draws at the clock edge moved the two inputs by different amounts. The sampler's own neutralisation cannot cancel a difference that lies outside it.

Each sampler input was given a 10 x 10 um MIM (about 210 fF) inside `heiss_zq`, so that the kickback lands on equal capacitors and stays common mode during the decision. The trip then followed the pin. The trim deck of that version (`characterise_trim`, one run at each corner) gave these trips, each read to the 1 mV step of the ramp:

| Corner | Divider | Trip, straight | Trip, swapped | Offset (half the difference) | Mean against the divider |
|---|---|---|---|---|---|
| typical | 250.00 mV | 254.11 mV | 256.05 mV | -0.97 mV | +5.08 mV |
| slow | 237.50 mV | 239.73 mV | 240.70 mV | -0.49 mV | +2.72 mV |
| fast | 262.50 mV | 268.92 mV | 268.92 mV | 0.00 mV | +6.42 mV |

The offset is the sampler's own, and the swap cancels it. The mean shift did not change sign with the swap, so the straight and swapped search kept it (2 to 5% of the pull-up impedance, and 4.69 and 5.89 mV in `bench/zq.sp` at typical). Its cause was the extra switch in the pin's path, and the note on the trip shift of the ZQ compare gives the fix, which also makes the input MIMs 20 x 20 um.
