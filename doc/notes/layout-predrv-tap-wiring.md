# Tap node wiring of the drawn predriver

The first drawn predriver put every transistor in one pair of rows with one channel between them, and gave each net its own met1 track in that channel, reached by a met2 column from each terminal. The channel had to hold every net of the front end, so it grew about 30 um tall, and every tap node crossed it with one column per terminal. `signoff extract signoff/drv.toml heiss_predrv` on that layout (commit 30f192c) gave 42 to 47 fF of wire on the first node of taps 1 to 5 and 9.6 fF on tap 0's, and about 100 fF on the tap inputs `upa` and `up5`. Most of it was side coupling between parallel met2 columns 0.14 um apart, to the plates, the stagger lines and the other node. The extra load on the loaded taps lengthened the sequence: a scratch run of the drawn bench at slow on that layout gave 434 ps (pull-up rising) and 359 ps (pull-down falling) at code 0, where the schematic gives 217 to 229 ps (`signoff sim signoff/drv.toml drawn --corner slow --schematic`).

## Fix

The layout now keeps the wire on the tap nodes short and alike from tap to tap.

- Each group (the static decoders, each tap, the front end) has its own channel, and its p row sits just above it, so a tap's channel holds only that tap's nets. A net that leaves its group runs on a bus below the n rail (its n-side terminals) and above the p rails (its p-side terminals), joined by one column, so the stagger lines and tap inputs never cross a tap channel.
- Every tap uses the same slots, so tap 0 has the same node tracks as the loaded taps, and a bare met4 strap in place of tap 1's fixed plate.
- A switched plate runs on met4 straight from its MIM column to its two switches, not through the channel.
- A strap runs from a device's contacts to its column only, not across the whole cell.

On commit 333a8da the first node carries 9.6 fF on tap 0 and 16.7 to 24.6 fF on taps 1 to 5, and the drawn bench at slow gives 220 to 240 ps at code 0 with both blocks drawn (`signoff sim signoff/drv.toml drawn --corner slow`), against 217 to 229 ps on the schematic. The remaining difference from tap 0 lies mostly inside the switches, between the interleaved source and drain strips of the node and the plate, and grows with the tap's finger count.

## Open

The step between codes is still uneven on the extracted netlists. At slow, code 3 reads 373 and 405 ps on the pull-up side and 347 ps falling on the pull-down side, whose rising sequence was not measured, against 337 to 352 ps on the schematic, and the predriver bench reads a largest step of 1.233 against the limit of 1.2 (`signoff sim signoff/heiss.toml predrv --corner slow` on commit 333a8da; 1.174 with `--schematic` on commit 259c29c). Its cause was not found.
