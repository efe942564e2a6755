* Clock buffer

.subckt heiss_clkbuf_split ph ck ckb vdd vss

* input inverter, 4.6/1.5 puts the threshold where ck stays within 8 ps of 50% duty from ss to ff
XMP0 n0 ph vdd vdd sky130_fd_pr__pfet_01v8 W=4.6 L=0.15 nf=2 ad=0.667 as=1.334 pd=5.18 ps=10.36
XMN0 n0 ph vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* true side
* 1.8/0.84 sets the typical duty cycle to 50%
XMP1 t1 n0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMN1 t1 n0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* fan-out of about two into the output stage
XMP2 t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 t2 t1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 40 fF in 57 ps (20-80%, tt), P 3.25 times N for equal rise and fall
XMP3 ck t2 vdd vdd sky130_fd_pr__pfet_01v8 W=6.5 L=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16
XMN3 ck t2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* complement side
* always-on pass gate stands in for one inversion, sized to match MP1/MN1 delay
XMPG c1 vss n0 vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNG c1 vdd n0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same as MP2/MN2
XMP4 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN4 c2 c1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as MP3/MN3
XMP5 ckb c2 vdd vdd sky130_fd_pr__pfet_01v8 W=6.5 L=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16
XMN5 ckb c2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled keepers
* about a quarter of the drivers, enough to pull the crossings together without slowing them
XMP6 c1 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 c1 t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7 t1 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN7 t1 c1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8 c2 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN8 c2 t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP9 t2 c2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN9 t2 c2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt heiss_clkbuf_split_1g ph ck ckb vdd vss
* The same cell with its last two stages scaled for the 1 GHz load of about 75 fF
* (serialiser, both strobe generators and their route).

* input inverter, 4.6/1.5 puts the threshold where ck stays within 8 ps of 50% duty from ss to ff
XMP0 n0 ph vdd vdd sky130_fd_pr__pfet_01v8 W=4.6 L=0.15 nf=2 ad=0.667 as=1.334 pd=5.18 ps=10.36
XMN0 n0 ph vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* true side
* 1.8/0.84 sets the typical duty cycle to 50%
XMP1 t1 n0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMN1 t1 n0 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1.5 times the 40 fF cell, fan-out of about 2.5 into the output stage
XMP2 t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16
XMN2 t2 t1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.75 times the 40 fF cell, 75 fF in about 42 ps (20-80%, tt)
XMP3 ck t2 vdd vdd sky130_fd_pr__pfet_01v8 W=11.4 L=0.15 nf=2 ad=1.653 as=3.306 pd=11.98 ps=23.96
XMN3 ck t2 vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* complement side
* always-on pass gate stands in for one inversion, sized to match MP1/MN1 delay
XMPG c1 vss n0 vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNG c1 vdd n0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same as MP2/MN2
XMP4 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16
XMN4 c2 c1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as MP3/MN3
XMP5 ckb c2 vdd vdd sky130_fd_pr__pfet_01v8 W=11.4 L=0.15 nf=2 ad=1.653 as=3.306 pd=11.98 ps=23.96
XMN5 ckb c2 vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* cross-coupled keepers
* about a quarter of the drivers, enough to pull the crossings together without slowing them
XMP6 c1 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 c1 t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7 t1 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN7 t1 c1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8 c2 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN8 c2 t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP9 t2 c2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN9 t2 c2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt heiss_clkbuf ph250 ph500 ph1g ck250 ck250b ck500 ck500b ck1g ck1gb vdd vss
* Use one cell for all three phases so their delays match and the phase relation of the inputs is kept.
* The 1 GHz copy is scaled to its heavier load, which keeps its delay and its ck1g/ck1gb crossing close to the others.
X250 ph250 ck250 ck250b vdd vss heiss_clkbuf_split
X500 ph500 ck500 ck500b vdd vss heiss_clkbuf_split
X1G ph1g ck1g ck1gb vdd vss heiss_clkbuf_split_1g
.ends
