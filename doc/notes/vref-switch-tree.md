# Vref switch tree resistance and load

A binary tree of six NMOS levels selected the tap. Once the ladder was made four times stiffer, the tree set the settling time. At code 63 a scratch DC probe (10 uA into `vref`) read 1308 ohm at typical and 1700 ohm at slow, of which the tree took 520 and 787 ohm, with the switches 4 um wide at the taps and 32 um at the output.

Widening the tree to 12 um at the taps and 64 um at the output did not help as much as its resistance suggested. An AC scratch probe of the output impedance at code 63 gave a time constant of 5.10 ns at slow for 1105 ohm, where the 2.7 pF MIM alone would give about 3 ns. With the MIM removed the typical time constant was still 1.48 ns, so about 1.7 pF of junction and poly-to-substrate capacitance sat in the ladder and the tree behind their resistance. `settle_ns` at slow came down only from 23.6 to 20.6 ns.

## Fix

The tap is now selected in two levels. Each tap has one fine switch (16 um) onto the bus of its group of eight, and each of the eight buses has one coarse switch (48 um) onto `vref`. Two 3-to-8 NAND3 decoders drive the fine and coarse select lines from `c0..c2` and `c3..c5`, and each fine line drives the same switch in all eight groups. The path has two switches in series, 75 ohm at typical and 114 ohm at slow, and the coarse switches' drains sit on `vref`, where they add to the filter rather than slow it. The same AC probe gives 2.85 ns at typical and 3.78 ns at slow with the 2.7 pF filter, and `settle_ns` at slow fell to 16.1 ns.

The block grew from 138 to 212 MOS devices and from 70 to 393 poly resistors. The select lines do not switch while a code is held, so the lane's transient sees only static devices here.

Note that the decoder passes through other codes while several bits change. On the step from code 31 to code 32 `vref` dips by up to 27 mV (fast corner) and recovers within 1 LSB in about 2 ns (see "Vref settling and ripple"). Codes change only while the slice is idle, so this is harmless, but a break-before-make select would be needed if codes were ever changed during a read.
