# Control buffers of the drawn predriver

The static control buffers (`wrb`, `odtb`, `emphb`) and the tap 5 selects (`sel5b`, `seldb`) are minimum inverters and gates. The first layouts placed them with the stagger decoders at the left end of the block, so their outputs ran about 250 um to the tap input gates in the middle. The predriver bench on the extracted netlists (`signoff sim signoff/heiss.toml predrv --corner slow` on commit 259c29c) then read `predriver_function` 0: 1.2 ns after `odt_en` fell, every pull-down tap output still stood at 1.71 V where the check expects it low, because `odtb` had not settled. The schematic reads 1 at the same corner (`--schematic`).

## Fix

The control buffers and the tap 5 selects now stand beside the splitters in the front-end group, next to the gates that they feed, and only the stagger decoders stay at the left end, since their lines are static while a burst runs. In the extraction `odtb` fell from 147 to 27 fF, `wrb` from 129 to 29 fF, and `sel5b` and `seldb` from 145 to 46 and 50 fF (commits 259c29c and 54e3a0c).
