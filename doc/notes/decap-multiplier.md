# Decap: damping resistor multiplier ignored

## Cause

The damped MIM branch was first written as a private unit subcircuit (one 30 x 30 um MIM and one `sky130_fd_pr__res_high_po_5p73`) instanced with `m=330`. ngspice applies `m=` only to the primitive devices one level inside the instanced subcircuit. The fixed-width resistor wraps `sky130_fd_pr__res_high_po` one level deeper, so the multiplier never reached the resistor or the unit's MIM. The damped branch came out as about 330 ohm instead of 0.99 ohm. `bench/supply_ac.sp` at typical gave `z_peak_ohm = 14.2` at 353 MHz, `vddq_pp_mv = 95.4` and `vss_pp_mv = 66.6`.

## Fix

The damped branch is now two direct instances that share one internal node: the MIM with `m=330` and the generic `sky130_fd_pr__res_high_po` (W = 5.73 um, L = 4.5 um) with `m=330`. A DC check of the resistor alone reads 327 ohm for one unit and 0.992 ohm for 330. The same bench at typical then gave `z_peak_ohm = 1.72` and `vddq_pp_mv = 47.0`. Note that the kit's fixed-width resistor names must not be used with `m=` anywhere in the project.
