# Channel ceiling for the write eye

An ideal 50 ohm driver with ideal rails drives the channel into the DRAM model at the slow corner's VDDQ (0.475 V). `make ceiling` (`bench/ceiling.py`) runs it with sharp edges (20 ps) and with a 225 ps linear ramp, the length of the staggered predriver's sequence, each without de-emphasis and with a post-cursor weight of 0.12. With weight w, a fraction w of the drive sends the inverted previous bit, so a repeated bit swings only 1 - 2w of the full swing.

Two figures are given for each case. The PRBS7 eye is measured on a 160-bit transient at the DRAM-model pin. The worst case for any data comes from the same driver's response to one isolated bit, recorded for 200 UIs, by peak distortion analysis: at each instant every cursor a whole number of UIs away counts against the main cursor with its full magnitude. The channel is linear, so de-emphasis is applied to that record as a second cursor. As a check on the record, the PRBS7 eye rebuilt from it agrees with the transient within 0.1 mV in every case.

| Edges | De-emphasis | PRBS7 height | PRBS7 width | Any data height | Any data width |
|---|---|---|---|---|---|
| sharp | off | 128.2 mV | 0.87 UI | 121.1 mV | 0.85 UI |
| sharp | 0.12 | 130.4 mV | 0.94 UI | 124.9 mV | 0.92 UI |
| 225 ps ramp | off | 116.7 mV | 0.85 UI | 107.8 mV | 0.83 UI |
| 225 ps ramp | 0.12 | 127.2 mV | 0.93 UI | 122.0 mV | 0.91 UI |

These are from one run of `make ceiling` with the script in this state, on the channel of commit 5b4406b. The widths are the open span at zero height.

PRBS7 is not the worst pattern on this channel, because it does not hold the run of bits that puts every cursor of the channel's long tail against one bit. The worst case for any data is 7.1 mV lower with sharp edges and 8.9 mV lower with the ramp. The write eye row asks for 110 mV. Without de-emphasis a driver with the 225 ps ramp cannot reach it for every pattern even with ideal rails and no trim error, because the channel leaves only 107.8 mV. With a weight of 0.12 the ramp case opens to 122.0 mV for any data and 127.2 mV on PRBS7, which leaves 12 to 17 mV for the rails, reflections and trim error. The lane's eye is taken on PRBS7, so it must be read against the PRBS7 column.
