# Transistor fingers off the 5 nm grid

Many of the driver's finger widths (W / nf) fall halfway between two points of the 5 nm grid: 2.245 / 2 = 1.1225 um, 2.375 / 2 = 1.1875 um. If each box of a transistor is snapped to the grid on its own, the diffusion's edge and the implant's edge 0.125 um beyond it can round in opposite directions, which leaves 0.12 um of implant round the diffusion against the kit's 0.125 um (nsd.5a, psd.5a), and 0.095 um of npc round the gate's poly contacts against 0.1 um (licon.15).

The kit's KLayout deck that `signoff run signoff/drv.toml` runs has no rule for the implant's enclosure of diffusion or tap, and checks npc's enclosure of a poly contact only inside `areaid:core` (licon.6, 0.045 um), so that run does not see either.

## Fix

`Mos` in `layout/devices.py` rounds the finger width to the grid before it draws anything, so every edge of the transistor lies a whole number of grid steps from the diffusion's and each enclosure is drawn exactly. The drawn width is within 2.5 nm of the schematic's.

`tests/test_layout_mos.py` draws n and p transistors of one to three fingers at every width from 0.42 to 3 um in 2.5 nm steps and checks that every edge is on the grid, that the implant encloses the diffusion by 0.125 um and that npc encloses each poly contact by 0.1 um.

`signoff run signoff/drv.toml` on the driver drawn this way gives 29925 um2, 1996.3 fF of wire capacitance and a `drawn_tap_sequence` of 242.0, 238.2 and 209.5 ps at typical, slow and fast (CI run of a clean clone of commit e908eaa).
