# Sampler at the slow and fast corners

`bench/sampler.sp` passes its +-2 mV and +-20 mV sequences at the typical corner (resolve 357 ps, clock-to-q 298 ps at 20 mV) but not at the other corners. At the slow corner q stays low through the +20 mV edge, and the aperture scan returns 221 ps. At the fast corner q stays high through both -2 mV edges, while the 20 mV sequence passes in 231 ps. The common-mode checks fail at every corner: at 0.28 V the +5 mV edge reads low, and at 0.02 V the first -5 mV edge after start-up reads high.

The cause has not been isolated. The leading suspect is the same common-mode kickback described in the kickback note. The 280 fF input pair drives `inn` up by about 18 mV (typical) to 21 mV (slow) through the 2 kohm and 4 pF reference, so the residual offset moves with the tail swing and the corner. At the slow corner the latch may also fail to resolve within the 500 ps high phase before the reset clears it. This is open.
