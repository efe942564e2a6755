# Clock buffer: four-finger PMOS with 1 um fingers

The output stage of the clock buffer first used a PMOS of W = 4 um in four fingers. Its rising edge into 40 fF took 270 ps at typical while the falling edge took 59 ps. An operating-point deck at typical (Vgs = Vds = -1.8 V) showed why: with the kit's models, W = 4 nf = 4 gives 0.21 mA, W = 4 nf = 1 gives 0.75 mA, W = 2 nf = 2 gives 0.37 mA and W = 8 nf = 4 gives 1.56 mA. The 1 um four-finger device drives like a single 1 um finger.

The blocks now use one finger up to 3 um and two fingers above that. When you change a finger count, check the drive against the single-finger device at the same total width.
