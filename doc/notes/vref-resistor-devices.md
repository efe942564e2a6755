# Vref ladder of wide poly devices

The ladder of about 2100 parallel 0.35 um poly units made every lane run slow. It cannot be rebuilt from about 70 units of `sky130_fd_pr__res_high_po_0p35`, because one such device reads at least 1 kohm (0.96 kohm of heads plus 1 kohm per um of length, typical corner), which puts the tap Thevenin resistance near 50 kohm and the settling near a microsecond.

The ladder uses `sky130_fd_pr__res_high_po_5p73` from the same kit family. One device reads 72 ohm of heads plus 57 ohm per um at the typical corner, so a 0.5 um unit reads 101 ohm (117 ohm at slow, 87 ohm at fast). Because the heads dominate a short device, a segment cannot be made much below 100 ohm from one device, and low segments are built from units in parallel.

Each of the 63 tap segments is six units in parallel (16.8 ohm), so the ladder is 2.65 kohm and draws 189 uA from VDDQ at typical. The top resistor (86.625 segments) is thirteen units in series and one 1.281 um device, and the bottom (7.875 segments) is one 1.058 um device. The top is built from the tap unit so that heads and body share out alike in the top and in the taps, and the levels stay within 0.3 mV of their ideal values at every sign-off corner. Code 0 reads 0.0500, 0.0504 and 0.0497 of VDDQ and code 63 reads 0.4500, 0.4499 and 0.4500 of VDDQ at typical, slow and fast (`bench/vref.sp`). The worst tap Thevenin resistance is 656 ohm at typical and 761 ohm at slow (scratch DC probe at code 63).

Note that a segment of six wide units has more poly-to-substrate and switch junction capacitance than one device, and that this capacitance slows the tap (see "Vref switch tree resistance and load"). If only the 0.35 um units are allowed, the 20 ns settling cannot be met without a buffer.
