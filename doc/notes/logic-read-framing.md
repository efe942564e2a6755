# Read framing at the slow corner

## Failure

Read centring used to fold each delay code onto one UI at (`base_codes` + c) mod `ui_codes` and set the word phase to k = floor((`base_codes` + c) / `ui_codes`). Both registers had to hold the die's own strobe path fit, which only a transistor fit at that corner gives. One UI spans 2.4 times as many delay codes at the fast corner as at the slow one (`ui_codes` of 50.56, 32.19 and 21.0 codes at fast, typical and slow in the committed corner models), and nothing on the die measured it.

Trained at the slow corner with the typical corner's fit (517 and 1292 in 12.4 fixed point), the logic ended without a failure at delay code 40 with word phase 3 on the slow model of this tree, where the die's own fit gives code 24 with word phase 4. With 640 and 1024 it ended at code 44 with word phase 2. At code 40 the slow path is more than 5 UI long, so every word was framed wrong. The PRBS7 checker synchronises itself on the received stream, so every point of the sweep passed, and the lane's read check searched a slip from 0 to 40 bits and took the best one, so the misframed read still counted 0 errors.

On transistors, `signoff sim signoff/heiss.toml lane --corner slow` on a scratch copy of commit 82a1bfd whose `rtl/`, logic harness, cases and `model/link.py` were those of commit 0f1856d, with this tree's lane (framed count and the two extra trainings), read 0 of 136 bits wrong at the die's own codes, but 69 of 136 at delay 40 with word phase 3 and 68 of 136 at delay 44 with word phase 2. Their best slips lay 2 and 3 bits from the frame, and each still held one error there, so `read_other_registers` missed.

## Fix

- The lane counts read bits framed against the burst's first bit, with no slip search (`read_back` in `bench/lane_measure.py`), and at the slow corner it trains twice more after writes to addresses 8 and 9 and reads at the codes found (`read_other_registers`).
- The logic takes no strobe path figure. A delay sweep is analysed in code space, and the whole window nearest mid-range is taken, or the longest cut one where none is whole.
- The word phase is found by reading. At the window's centre the logic asks for one burst at each word phase from 0 to 4, and exactly one must return the first 16 bits of PRBS7 from the seed on every pin. A window that no phase frames is set aside for the next.
- `ui_codes` and `base_codes` leave the register map, and addresses 8 and 9 read 0.

In the `logic` bench of the CI run of commit 82a1bfd, training on the typical, slow and fast corner models ends at delay 31, 23 and 28 with word phase 3, 4 and 2, in 2425, 2673 and 2217 clocks. The slow model trains to the same codes after either pair of writes, and strobe paths one and two UI longer than the typical model's are framed right (delay 31 with word phase 4, and delay 5 with word phase 4 after the whole window was set aside). A path three UI longer leaves no window within word phases 0 to 4 and ends in `centring_fail`. In the lane of the same run the reads at every corner held 0 of 136 bits wrong framed at the first bit, and at slow both extra trainings gave the lane's own codes (`read_other_registers` 0).

A die whose passing window is cut by both ends of the delay range, which the fast corner's 1.25 UI range allows, is centred on the middle of the longer part and can be up to about 60 ps from the eye's centre. Measuring the line's delay per code on the die would remove that, and it is not built.
