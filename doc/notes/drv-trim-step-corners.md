# Trim step across corners

The trim legs are narrow and the fixed legs are wide, and narrow devices of the kit lose more current from fast to slow. In the first driver the trim legs were 0.42 to 1.24 um wide and sized for an exact 2.5% step at typical, and the smallest of them carried 5 to 11% less of their share at slow and up to 5% more at fast. With the fixed legs drawn as single 2.0 and 2.5 um fingers, a leg-only operating-point deck gave steps of 2.13 to 2.51% at slow and up to 2.68% at fast.

The fixed legs were then drawn in two fingers each, which brought their corner spread closer to that of the trim legs and put the pad on the shared middle drain. The same deck gave 2.21 to 2.55% at slow and 2.45 to 2.63% at fast, with code 0 at 56.8 ohm at fast and the full code at 40.1 ohm at slow.

## Present legs

The legs have since been redrawn for the leg-gate rework (see "Merging the leg current steps"). The fixed legs of taps 0 to 4 are three fingers each (2.91 um on the pull-up, 2.325 um on the pull-down), and tap 5's fixed leg is one finger (0.865 and 0.645 um), so that tap 5 carries 11 to 13% of the drive at the slow corner's codes. Every leg sits behind its own gate resistor and its tap's buffer. The trim legs are 0.42 to 1.2 um wide. Pull-down trim legs 0 to 8, which would be narrower than 0.42 um at minimum length, are drawn at 0.42 um with a longer channel, which sets their conductance but not their corner spread.

The leg-only deck was not repeated on these legs. `bench/drv.sp` at typical (`signoff sim signoff/heiss.toml drv --corner typical`) gives steps of 2.48 to 2.51% on the pull-up and 2.47 to 2.55% on the pull-down, with code 0 at 85.3 and 85.1 ohm and the full code at 26.1 and 26.0 ohm. The crossed corners give 2.18 to 2.75% on the driver of commit 67399ef (see "Driver at the crossed corners"). The trim step of the present driver at slow and fast is not recorded.
