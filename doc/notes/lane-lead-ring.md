# Die ring on the package leads

The first slice record (DQ write path alone, typical corner) showed 62 mV
peak-to-peak on die VSS against bench ground, with the same swing on VDDQ and VDD
and almost none between the rails. The spectrum peaked near 30 GHz. The die's rails
are tied together by 1.9 nF of decoupling, and the whole die rang on the three
0.5 nH leads in parallel (0.17 nH) against the few hundred femtofarads that reach
bench ground through the pads and channel. The leads had only 0.1 ohm of loss, so
every fast edge of the clock buffers rang them.

A real lead loses energy far below 30 GHz. Each lead now carries a 50 ohm loss
resistor across its inductance, which damps that ring and changes the lead's
impedance at 1 GHz (3.1 ohm) by about 0.2%. In a 12 ns scratch run of the same
slice, the VSS swing fell from 44 to 20 mV.
