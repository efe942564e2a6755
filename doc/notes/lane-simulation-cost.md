# Lane simulation cost

The HEISS architecture (Budgets) gives the lane at most 400 simulated bits and
about 7 CPU-min a corner, which is about one CPU second a bit. The first
measurement was far above that. A 12 ns slice of the DQ write path alone (about
1,300 MOS devices with the driver, predriver, serialiser and clock buffer) took
102 CPU-s at the typical corner: 1,629 accepted and 245 rejected time points,
3.5 Newton iterations a point, and about 9 us per device evaluation. The whole lane
holds about four times as many devices.

Three causes were found and fixed:

- The neighbour currents were first written as PWL sources on a 10 ps grid. Every
  PWL corner is a breakpoint, and a test deck with 10,000 corners needed 44,000
  time points where the same table in a B-source `pwl(time, ...)` needed 10,000.
  The neighbours are now B-source tables.
- The sparse solver's factor time was a third of the load time on a 1,000-device
  chain. `option klu` cuts it by about four, and `reltol=2e-3` removes most rejected
  points. Both are set in the lane's transients (KLU is never used for `.noise`).
- The first neighbour record ran the whole write and read burst on the slice. It is
  now split: the write path alone runs through the write burst, and the read
  termination (driver in ODT, pad and channel) runs the read burst in parallel
  with the sweeps. The strobe path is swept at nine coarse codes and then at the
  five codes around the pick, instead of all 64.

The device count itself is what remains. Three driver instances of 732 devices
each carry a third of the lane, and every static device costs as much per
iteration as a switching one. The 7 CPU-min estimate does not hold for this design,
and CI's wall time is recorded in the README.

The lane now logs the devices of each block of its transients, and the note on the
lane's device count lists them, with those that never switch.
