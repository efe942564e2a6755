* 8:1 serialiser

.subckt heiss_ser8_latch d en enb q vdd vss

* input tristate, 0.84/0.42 settles well inside a 500 ps half period at ss
XMP1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 x enb p1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 x en n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 n1 d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter, fan-out of about two latch inputs
XMP3 q x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 q x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper, minimum, clocked off while the input drives
XMP4 p2 q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 x en p2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 x enb n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 n2 q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt heiss_ser8_mux a b sel selb y vdd vss

* select a, minimum N, P doubled
XMP1 pa a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 m selb pa vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 m sel na vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 na a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select b, same
XMP3 pb b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 m sel pb vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 m selb nb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 nb b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter, drives one latch input
XMP5 y m vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 y m vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt heiss_ser8_outmux a b sel selb y vdd vss
* Use pass gates here, not clocked inverters. The floating stack node of a clocked
* inverter remembers the previous bit and moved the output edge by up to 16 ps.

* data drivers, 2.1/0.84 charge m through one pass gate in about 30 ps
XMP1 an a vdd vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMN1 an a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 bn b vdd vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMN2 bn b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pass gates, P 2.5 times N so m rises as fast as it falls
XMN3 m sel an vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 m selb an vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMN4 m selb bn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 m sel bn vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78

* output inverter, 11 fF in 44 ps (20-80%, tt), 2.6/1.3 balances rise and fall after the pass gates
XMP5 y m vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMN5 y m vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends

.subckt heiss_ser8_stage a b c cb y vdd vss
* Sample a and b on the rising edge of c, send a while c is high and b while c is low.
XLA a cb c ah vdd vss heiss_ser8_latch
XLB1 b cb c bh vdd vss heiss_ser8_latch
XLB2 bh c cb bl vdd vss heiss_ser8_latch
XM ah bl c cb y vdd vss heiss_ser8_mux
.ends

.subckt heiss_ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb q qd vdd vss
* Each stage samples on the falling edge of its own clock, in the middle of the bits
* from the stage before, because the bench phases have coincident rising edges.

* 250 MHz stage
X1A d0 d4 ck250b ck250 s1aa vdd vss heiss_ser8_stage
X1B d1 d5 ck250b ck250 s1ba vdd vss heiss_ser8_stage
X1C d2 d6 ck250b ck250 s1ab vdd vss heiss_ser8_stage
X1D d3 d7 ck250b ck250 s1bb vdd vss heiss_ser8_stage

* 500 MHz stage
X2A s1aa s1ab ck500b ck500 s2a vdd vss heiss_ser8_stage
X2B s1ba s1bb ck500b ck500 s2b vdd vss heiss_ser8_stage

* 1 GHz stage
X3A s2a ck1g ck1gb a3 vdd vss heiss_ser8_latch
X3B1 s2b ck1g ck1gb b3h vdd vss heiss_ser8_latch
X3B2 b3h ck1gb ck1g b3 vdd vss heiss_ser8_latch
X3Q a3 b3 ck1gb ck1g q vdd vss heiss_ser8_outmux

* one UI late copy
X4A a3 ck1gb ck1g a4 vdd vss heiss_ser8_latch
X4B b3 ck1g ck1gb b4 vdd vss heiss_ser8_latch
X4Q b4 a4 ck1gb ck1g qd vdd vss heiss_ser8_outmux

* clock wire estimates
CW1 ck250 vss 5f
CW2 ck250b vss 5f
CW3 ck500 vss 3f
CW4 ck500b vss 3f
CW5 ck1g vss 3f
CW6 ck1gb vss 3f
.ends
