# Trim step across corners

The trim legs are narrow (0.42 to 1.24 um) and the fixed legs are wide, and narrow devices of the kit lose more current from fast to slow. Sized for an exact 2.5% step at typical, the smallest trim legs carry 5 to 11% less of their share at slow and up to 5% more at fast. With the fixed legs drawn as single 2.0 and 2.5 um fingers, a leg-only operating-point deck gave steps of 2.13 to 2.51% at slow and up to 2.68% at fast.

The fixed legs are now drawn in two fingers each, which brings their corner spread closer to that of the trim legs and puts the pad on the shared middle drain. The same deck then gave 2.21 to 2.55% at slow and 2.45 to 2.63% at fast, while code 0 stays at 56.8 ohm at fast and the full code at 40.1 ohm at slow. The trim legs below 0.42 um of width at minimum length (pull-down trim 0 to 6) are drawn at 0.42 um with a longer channel, which sets their conductance but not their corner spread.
