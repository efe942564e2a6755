* Strobe generator

.subckt heiss_dqsgen en ck1g ck1gb q qd vdd vss
* en changes at any time. It passes one latch open while ck1g is low and one open while
* ck1g is high, so the multiplexer input zb moves only while the multiplexer sends its fixed
* zero, and a first latch caught mid-transition has half a period to settle.

* first latch, open while ck1g is low, the serialiser's latch
XMP1 p1 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 x1 ck1g p1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 x1 ck1gb n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 n1 en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 y1 x1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 p2 y1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 x1 ck1gb p2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 x1 ck1g n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 n2 y1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second latch, open while ck1g is high, fed from x1 so that zb = !en
XMP11 p11 x1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP12 x2 ck1gb p11 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN12 x2 ck1g n11 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN11 n11 x1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter is also the multiplexer's data driver, 2.1/0.84 as in the serialiser
XMP13 zb x2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMN13 zb x2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP14 p12 zb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP15 x2 ck1g p12 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN15 x2 ck1gb n12 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN14 n12 zb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* third latch, open while ck1g is low, holds zb one UI longer for qd
XMP21 p21 zb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP22 x3 ck1g p21 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN22 x3 ck1gb n21 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN21 n21 zb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP23 zdb x3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMN23 zdb x3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP24 p22 zdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP25 x3 ck1gb p22 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN25 x3 ck1g n22 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN24 n22 zdb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed zero for both multiplexers
* Drive the zero through an on PMOS rather than tying it to vdd, so that m rises as in the serialiser.
* Tied straight to vdd, q fell 27 ps early at typical. The two multiplexers use it in opposite half periods.
XMP31 one vss vdd vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78

* q multiplexer, zb while ck1g is low and the zero while ck1g is high, the serialiser's pass gates
XMN41 m ck1gb zb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP41 m ck1g zb vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMN42 m ck1g one vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP42 m ck1gb one vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
* output inverter, the serialiser's drive, because q feeds the same predriver input
XMP43 q m vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMN43 q m vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* qd multiplexer, zdb while ck1g is high and the zero while ck1g is low
XMN51 md ck1g zdb vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP51 md ck1gb zdb vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMN52 md ck1gb one vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP52 md ck1g one vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMP53 qd md vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMN53 qd md vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* clock wire estimates
CW1 ck1g vss 2f
CW2 ck1gb vss 2f
.ends
