# Vref ladder of wide poly devices

The ladder of about 2100 parallel 0.35 um poly units made every lane run slow. It cannot be rebuilt from about 70 units of `sky130_fd_pr__res_high_po_0p35`, because one such device reads at least 1 kohm (0.96 kohm of heads plus 1 kohm per um of length, typical corner), which puts the tap Thevenin resistance near 50 kohm and the settling near a microsecond.

The ladder now uses `sky130_fd_pr__res_high_po_5p73` from the same kit family, 70 devices in all. One device reads 72 ohm of heads plus 57 ohm per um at the typical corner. Each of the 63 tap segments is one device 0.5 um long (about 100 ohm). The bottom resistor is one 12.6 um device (7.875 segments) and the top is six 24.2 um devices (86.6 segments), each with its own heads included in the length. The ladder draws about 32 uA from VDDQ, and the worst tap Thevenin resistance is about 3.9 kohm. The switch tree widens from 2 um at the taps to 16 um at the output, and the filter is a 22 x 22 um MIM (about 1 pF).

Note that this device is wider than the 0.35 um units that the block was first planned with. If only the 0.35 um units are allowed, the 20 ns settling cannot be met without a buffer.
