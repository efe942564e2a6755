* DRAM model pin

* The source node is driven by the bench: held at 0 V on writes, so the pin sees
* 50 ohm to ground, and swung between 0 and VDDQ with 80 ps edges on reads.
.subckt heiss_dram pin source
Rterm source pin 50
Cpin pin 0 1p
.ends
