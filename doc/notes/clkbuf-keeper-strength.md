# Clock buffer: keepers as strong as the drivers

The first clock buffer split each phase into a true and a complement chain with cross-coupled inverter pairs between them. The pairs were as wide as the inverters that drive the same nodes (0.42/0.42 um against 0.42/0.84 um), so every edge had to overturn a latch of equal strength. In a scratch deck of the buffer driving the serialiser at the typical corner, `ck1g` crossed mid-swing 270 ps after the rising edge of `ph1g` and 350 ps after its falling edge.

The drivers are now two to four times wider than the keepers (0.84/1.8 um and above against 0.42/0.84 um), which still pulls the true and complement crossings together. With 20 fF on each output the delay is 167 ps at typical, and the true and complement outputs cross within 1 ps of each other.
