# Vref settling and ripple

The settling and ripple requirements are not met. The budget is settling to 1 LSB within 20 ns and a kickback ripple below 1 LSB (3.1 mV at 0.5 V). A scratch copy of `bench/vref.sp` at the typical corner (the corner's model header, `ip/heiss_pad.sp`, `ip/heiss_vref.sp` and `ip/heiss_sampler.sp` included) gave these figures for the step from code 0 to code 63, with both samplers clocking at 1 GHz on `vref` and the pin held at VDDQ/4:

| Figure | Budget | typical |
|---|---|---|
| `vref_code0_mv` | 0.05 VDDQ (25 mV) | 24.86 |
| `vref_code63_mv` | 0.45 VDDQ (225 mV) | 226.25 |
| `step_min_mv`, `step_max_mv` | 0.4 VDDQ / 63 (3.17 mV) | 3.196, 3.197 |
| `settle_ns` | within 20 | 34.57 |
| `vref_ripple_mv` (35 to 40 ns) | below 1 LSB | 5.55 |
| `ladder_ua` | | 31.8 |

The levels lie within 1.3 mV of their ideal values and the steps within 1%. The settling and the ripple miss. The ripple spans 1.7 LSB, and `vref` still dips below the final value less 1 LSB near the end of the 40 ns run (its lowest point from 35 to 40 ns is 220.95 mV against a threshold of 223.05 mV, and the last crossing is at 39.57 ns). `settle_ns` is therefore set by the ripple and the length of the run, and not by the ladder's RC settling, which this run does not separate.

## First ladder

The first ladder (69 uA, worst tap Thevenin resistance about 1.8 kohm plus the switch tree) and its 4 pF filter were sized so that the first sampler's offset stayed below 2 mV (see "Sampler kickback offset"). `bench/vref.sp` as it then was gave `settle_ns = 74.8` at typical, with 12.7 mV of ripple after 75 ns, four LSBs. Settling within 20 ns would have needed about a quarter of that resistance at the same capacitance, which means four times the ladder current and about 8000 poly units.

That ladder was replaced by 70 wide poly devices and a 1 pF filter (see "Vref ladder of wide poly devices"), and the sampler's kickback was reduced with neutralising dummy channels (see "Sampler kickback neutralisation and the offset trade"). A larger filter lowers the ripple and lengthens the settling, so the two cannot both be met with this ladder and the present residual kickback. A reference buffer, or a sampler with far less common-mode kickback, would remove the conflict.
