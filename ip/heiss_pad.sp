* Pad

.subckt heiss_pad pad vddq vss

* pad metal to substrate, which the kit has no device for
C1 pad vss 250f

* ESD secondary clamp
* 0.5 x 20 um stripes give 41 um of junction edge each at about 12 fF
XDUP pad vddq sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=41
XDDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=41
.ends
