# deser8 testbench reported every bit wrong

The first run of `bench/deser8.sp` at the typical corner printed `errors = 48` for 48 bits, although the waveforms showed every word correct at each `rclk` rising edge. The compare step was written as `let got = level > vth`. In an ngspice `.control` block `>` on a command line is output redirection, so the line assigned `level` to `got` and wrote a file named `vth`. Every comparison then failed.

The fix uses the named operators (`gt`, `lt`, `le`) for every comparison in the `.control` block. The same deck at the typical corner then printed `errors = 0` for 48 bits. To confirm that the compare can fail, the expected pattern was shifted by one bit in a scratch copy of the deck, and it printed `errors = 19` at the typical corner.
