# Pad bus and slope of the drawn driver

The drawn driver stands in two blocks of about 445 um, the pull-up block above and the pull-down block mirrored below it, with one tap's buffer, gate resistors and nine legs in each group of cells. Every leg reaches the pad bus below its block's n rail on its own met2 column. The first version drew the pad and VDDQ buses 4 um wide on met1, met3 and met4 and put 472 fF of wire on the pad in the extraction (`signoff extract signoff/drv.toml heiss_drv` on commit d47c0cb), against the 8 fF that the schematic allowed for the bus.

With the buses on met3 and met4 alone, 3 um wide (commit 1ad48d6), the pad carried 320 fF of wire, and `signoff sim signoff/heiss.toml drv --corner slow` on the extracted netlists gave a pin-current peak slope of 1.182 rising and 1.233 falling, against the limit of 1.2, with `pad_cap_ff` at 449 fF. The bare schematic on the same commit (`--schematic`, no wire estimates) gave 1.221 rising and 1.173 falling with `pad_cap_ff` at 130 fF, and the schematic with its wire estimates gave 1.175 and 1.185 (the driver's own note, commit f669319).

## What was changed

The buses are now 1.5 um wide on met3 and met4 and 1.5 um apart, and the pull-down block's vss strap stands 1.6 um from its pad bus (commit 259c29c). The pad then carries 277 fF of wire, so narrowing the bus gained little: most of the load lies on the 162 leg columns and straps. The slope ratios of that layout are in the README's layout results. The margin of the driver's slope rows was under 0.02 on the schematic, so the tap buffer will need sizing again on the extracted netlist.
