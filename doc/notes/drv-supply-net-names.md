# Driver bench supply nets

The first run of `bench/drv.sp` at typical read about 8.6e9 ohm at every code on both sides. The final gates never drove a leg, because the driver's `vdd` port was connected to a node named `{vdd}` and not to the supply.

The cause is in ngspice 45. When an instance line has more than 99 nodes, a node at position 100 or later whose name equals a `.param` is replaced by that parameter. `heiss_drv` has 112 ports, and `vddq` and `vdd` sit at positions 110 and 111. The corner header defines `.param vdd` and `.param vddq`, so both supplies were lost. A small deck with a 101-port subcircuit reproduces it: the supply resistor reads 0 V when the top-level net is named `vdd` and the right value when it is named anything else. Port names inside the `.subckt` line are not affected.

The bench now names its supply nets `vdd_drv` and `vddq_drv`. Every deck that instantiates `heiss_drv` (or `heiss_zq`, which has 104 ports) must connect supply nets whose names are not parameters, for example `vdd_die` and `vddq_die`.
