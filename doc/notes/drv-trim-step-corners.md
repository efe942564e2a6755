# Trim step across corners

## Series-enable legs

Each trim leg is now a switching NMOS on the pad with an enable three times as wide on the rail, and the widths grow geometrically (2.9% a leg on the pull-up, 2.95% on the pull-down) so that each leg adds about 3% of the conductance below it at typical. The pull-up legs are 0.63 to 2.4 um wide and the pull-down legs 0.49 to 1.9 um, all at minimum length. The 2.5% step of the per-leg driver spanned only 3.27 from code 0 to the full code, and a 3% step spans about 4.3, so the full code reaches far below 45 ohm at slow while code 0 stays between 55 and 60 ohm at fast. Half a step of quantisation is 1.5%, against 1.25% before.

`signoff sim signoff/heiss.toml drv --corner NAME` on commit f669319 gives:

| Corner | Code 0 pull-up/pull-down | Full code pull-up/pull-down | Step, pull-up | Step, pull-down | Code nearest 50 ohm |
|---|---|---|---|---|---|
| typical | 85.5/85.0 ohm | 19.7/19.5 ohm | 2.98 to 3.17% | 2.87 to 3.21% | 18/18 |
| slow | 134.3/132.9 ohm | 31.2/30.6 ohm | 2.88 to 3.18% | 2.81 to 3.23% | 33/33 |
| fast | 58.2/58.6 ohm | 13.2/13.4 ohm | 3.01 to 3.23% | 2.84 to 3.22% | 5/6 |

The weakest pull-up that the specification allows is the slow process with VDDQ at 0.525 V and VDD at 1.71 V (125 C, high passives). A scratch copy of `bench/drv.sp` with that header and the driver of commit f669319 gives 33.3 ohm for the pull-up and 31.2 ohm for the pull-down at the full code (143.7 and 135.5 ohm at code 0), so 50 ohm lies at code 35 and 33 with 13 codes to spare. The same run reads tap 5's share at 10.9 and 11.4% and the slope ratios at 1.190 and 1.138.

The first series-enable legs, with enables twice the leg's width and widths grown at 3%, gave pull-up steps of 3.25 to 3.87% at typical (scratch deck), because the wide legs lose less to the enable than estimated. The legs were scaled down and their growth set to 2.9%.

## Per-leg driver

The trim legs are narrow and the fixed legs are wide, and narrow devices of the kit lose more current from fast to slow. In the first driver the trim legs were 0.42 to 1.24 um wide and sized for an exact 2.5% step at typical, and the smallest of them carried 5 to 11% less of their share at slow and up to 5% more at fast. With the fixed legs drawn as single 2.0 and 2.5 um fingers, a leg-only operating-point deck gave steps of 2.13 to 2.51% at slow and up to 2.68% at fast.

The fixed legs were then drawn in two fingers each, which brought their corner spread closer to that of the trim legs and put the pad on the shared middle drain. The same deck gave 2.21 to 2.55% at slow and 2.45 to 2.63% at fast, with code 0 at 56.8 ohm at fast and the full code at 40.1 ohm at slow.

### Present legs

The legs have since been redrawn for the leg-gate rework (see "Merging the leg current steps"). The fixed legs of taps 0 to 4 are three fingers each (2.91 um on the pull-up, 2.325 um on the pull-down), and tap 5's fixed leg is one finger (0.865 and 0.645 um), so that tap 5 carries 11 to 13% of the drive at the slow corner's codes. Every leg sits behind its own gate resistor and its tap's buffer. The trim legs are 0.42 to 1.2 um wide. Pull-down trim legs 0 to 8, which would be narrower than 0.42 um at minimum length, are drawn at 0.42 um with a longer channel, which sets their conductance but not their corner spread.

The leg-only deck was not repeated on these legs. `bench/drv.sp` at typical (`signoff sim signoff/heiss.toml drv --corner typical`) gives steps of 2.48 to 2.51% on the pull-up and 2.47 to 2.55% on the pull-down, with code 0 at 85.3 and 85.1 ohm and the full code at 26.1 and 26.0 ohm. The crossed corners give 2.18 to 2.75% on the driver of commit 67399ef (see "Driver at the crossed corners"). The trim step of the present driver at slow and fast is not recorded.
