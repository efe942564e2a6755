# Vref ladder units

The first ladder in `heiss_vref` used the `mult` parameter of `sky130_fd_pr__res_high_po_0p35` to place units in parallel. The DC sweep in `bench/vref.sp` at the typical corner read 7.1 mV at code 0 and 457 mV at code 63, with 7.14 mV steps, because `mult` only scales the mismatch term of the kit model and leaves the resistance of one unit. An instance multiplier `m` on the subcircuit call has no effect either.

The ladder is now built from explicit units. A 0.35 x 0.5 um unit reads 1.46 kohm, four in parallel form a quad (8 segments), eight quads form a 46 ohm tap segment, and eleven quads in series form the top resistor (88 segments). The same sweep now reads 25.2 mV at code 0, 223.3 mV at code 63 and steps of 3.144 to 3.145 mV.
