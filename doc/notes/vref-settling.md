# Vref settling and ripple

The settling requirement is not met. `bench/vref.sp` at the typical corner gives `settle_ns = 74.8` for the step from code 0 to code 63, with both samplers clocking at 1 GHz on `vref` and the pin held at VDDQ/4. The kickback ripple on `vref` is 12.7 mV peak to peak after 75 ns, which is four LSBs, so the last crossing of the final value less 1 LSB is set by the ripple and not by the RC settling.

The ladder (69 uA, worst tap Thevenin resistance about 1.8 kohm plus the switch tree) and the 4 pF filter were sized so that the sampler offset stays below 2 mV. The kickback note records that scan. Settling within 20 ns would need about a quarter of that resistance at the same capacitance, which means four times the ladder current and about 8000 poly units. A reference buffer, or a sampler with far less common-mode kickback, would remove the conflict.
