# Lane operating point

The first whole-lane run stopped before its first time point at every corner. At the
typical corner ngspice spent 13 minutes in dynamic gmin stepping, true gmin stepping,
source stepping and a transient operating point, and all four failed with trouble at
the bench clock node `ph250`. The same blocks had converged in smaller decks: the DQ
write path alone, the read termination, and the strobe path with its samplers.

The lane transient now starts cold (`uic`). The die rails, the metered supply nets,
the lead nodes and the code tie net start at their corner values, and every other
node starts at 0 V. The rails are held by 1.9 nF of decoupling, so the first
nanosecond draws only a few millivolts from them, and the logic settles long before
the first data word is launched at 3 ns. The damped MIM's inner node starts at 0 V,
which is its DC value. The Vref filter starts discharged and settles during the
write burst, about 80 ns before the read.
