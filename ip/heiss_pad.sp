* Pad

.subckt heiss_pad pad vddq vss
C1 pad vss 250f
.ends
