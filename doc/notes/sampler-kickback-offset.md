# Sampler kickback offset

The first cut of `heiss_sampler` (input pair 64/0.5 um, tail 48 um) read a -5 mV input as high when its `inn` was driven through 300 ohm and 10 pF while `inp` sat behind 25 ohm and the 250 fF pad. The scratch offset scan at the typical corner put the decision threshold between -10 and -5 mV. With equal 25 ohm sources on both inputs the same sampler decided +-2 mV correctly.

The cause was common-mode kickback. That input pair carried about 280 fF of gate oxide, which its Pelgrom budget needed, and the tail rose by about 0.5 V at every rising clock edge. The charge that this pushed into each gate was recovered through 25 ohm on the pin within a few tens of picoseconds, but it stayed on `inn` while the latch was still integrating, so the two inputs differed by several millivolts at the decision.

The first fix was a low-impedance reference. The same scan gave correct +-2 mV decisions with the reference behind 1 to 2 kohm and 4 pF, and failed again at 4 kohm (offset 2 to 3 mV) and at 5 kohm with 1 pF (offset above 5 mV). The ladder in `heiss_vref` was therefore first built for a Thevenin resistance near 2 kohm with a 4 pF MIM filter, which cost its settling time.

That fix has since been replaced. The sampler now has a smaller input pair with neutralising dummy channels (see "Sampler kickback neutralisation and the offset trade"), and the ladder is 70 wide poly devices with a worst tap Thevenin resistance of about 3.9 kohm and a 1 pF filter (see "Vref ladder of wide poly devices").
