# Front end of the drawn predriver in netlist order

The first layouts placed the front end's transistors in the order of the schematic. The splitters sit at the top of the netlist and the tap input gates below the static decoders, so the splitter outputs (`dint`, `dinc`, `dindt`, `dindc`) ran about 150 um along the channel and carried 55 to 65 fF each in the extraction, against the 3 fF that the schematic allowed for them. The splitter stages are 1 to 3 um wide, and in a scratch transient of the extracted predriver at slow their edges took 600 to 800 ps, so the tap outputs stopped following `din` after the first bit.

## Fix

The front end is now placed as one group around the splitters: the pull-up gates on the left with their outputs toward the pull-up taps, the splitters in the middle with each output toward the gates that it feeds, and the pull-down gates on the right. The static decoders and control buffers form their own group at the left end (the odt buffer later moved to the right end of the front end, see the note on the control buffers). On commit 333a8da the splitter outputs carry 16 to 19 fF in the extraction, and in `signoff run signoff/drv.toml` every tap sequence of codes 0 to 2 is measured at every corner (at slow the pull-down rising sequence of code 3 is not, see the note on the tap node wiring).
