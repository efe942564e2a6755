# Decap: VDD lead ringing with 100 pF of MOS decoupling

## Cause

The first sizing used the minimum of 100 pF of MOS decoupling between VDD and VSS, with 600 pF of MIM (200 pF plain, 400 pF behind 1.5 ohm). The VDD lead, the MOS decoupling and the VDDQ and VSS leads in parallel form a loop of about 0.75 nH that resonates near 580 MHz. The +4 then -6 pin pattern excites that loop almost fully, because the two steps are 500 ps apart. A scratch deck of the same network with ideal capacitors and the byte pattern gave 63 mV peak-to-peak on VDDQ and 60 mV on VSS at typical. A series resistor on the MOS decoupling did not help, since it also takes the VDD lead out of parallel during the edges (the floor rose to about 25 mV for the first step alone).

## Fix

The MOS decoupling is 990 pF (25 devices of W = 1000 um, L = 5 um), which moves that loop below 200 MHz, where the two steps largely cancel, and lowers its characteristic impedance to about 0.9 ohm. The MIM became 900 pF (300 pF plain, 600 pF behind 0.99 ohm). With the kit devices, `bench/supply_ac.sp` gave `vddq_pp_mv = 47.0` and `vss_pp_mv = 44.0` at typical. The floor set by the three leads in parallel is 41 mV in the same network with 100 nF decoupling.
