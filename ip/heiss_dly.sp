* Strobe delay line

.subckt heiss_dly_stage a y vdd vss
* 2 um switches a fully loaded node in about 130 ps at slow, so every node settles within a 500 ps half period
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3:1 keeps the rise and fall delay that a unit adds within about 10% of each other
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends

.subckt heiss_dly_unit node on vdd vss
* about 11 fF, 23 ps a unit at slow and 10 ps at fast
XC node plate sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35
* Switch the plate to VSS, so the switch sees the full VDD on its gate at every point of the node's swing.
* 3 um keeps the plate within 0.07 V of VSS during an edge at slow
XMN plate on vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* An off plate follows the node through the bypass, so it holds no charge across a static input and never drives the switch below VSS.
XMP plate on node vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt heiss_dly_half node on vdd vss
* half a unit, trimmed 4% so that at slow a fine step matches a coarse unit
XC node plate sky130_fd_pr__cap_mim_m3_1 W=1.63 L=1.63
XMN plate on vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP plate on node vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt heiss_dly_therm b0 b1 b2 t0 t1 t2 t4 t5 t6 vdd vss
* Line tk is high when the 3-bit input exceeds k. Line t3 is b2 itself.
* minimum devices throughout, static while the line runs

* input complements
XNB0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB0 bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1 bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t0 = b2 | b1 | b0
XN0A t0 bb2 n0a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0B n0a bb1 n0b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0C n0b bb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0A t0 bb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0B t0 bb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0C t0 bb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t1 = b2 | b1
XN1A t1 bb2 n1a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1B n1a bb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1A t1 bb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1B t1 bb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t2 = b2 | b1 & b0
XN2A t2 bb2 n2a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2B n2a bb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2C n2a bb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2A t2 bb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2B p2b bb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2C t2 bb0 p2b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t4 = b2 & (b1 | b0)
XN4A t4 bb1 n4a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4B n4a bb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4C t4 bb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4A p4a bb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4B p4a bb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4C t4 bb2 p4a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t5 = b2 & b1
XN5A t5 bb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5B t5 bb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5A p5a bb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5B t5 bb1 p5a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t6 = b2 & b1 & b0
XN6A t6 bb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6B t6 bb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6C t6 bb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6A p6a bb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6B p6b bb1 p6a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6C t6 bb0 p6b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt heiss_dly in c0 c1 c2 c3 c4 c5 out vdd vss
* thermometer lines
XFINE c0 c1 c2 f0 f1 f2 f4 f5 f6 vdd vss heiss_dly_therm
XCOARSE c3 c4 c5 g0 g1 g2 g4 g5 g6 vdd vss heiss_dly_therm

* input buffers
XMNI x in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI x in vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 2.8 um trims the rise and fall delay of the whole line at code 0 to within about 4 ps
XMNJ n0 x vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPJ n0 x vdd vdd sky130_fd_pr__pfet_01v8 W=2.8 L=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* first half
XI1 n0 n1 vdd vss heiss_dly_stage
XI2 n1 n2 vdd vss heiss_dly_stage
XI3 n2 n3 vdd vss heiss_dly_stage
XI4 n3 n4 vdd vss heiss_dly_stage
XI5 n4 n5 vdd vss heiss_dly_stage
XI6 n5 n6 vdd vss heiss_dly_stage
XI7 n6 n7 vdd vss heiss_dly_stage
XI8 n7 n8 vdd vss heiss_dly_stage

* Invert between the halves, so the second half undoes the first half's rise and fall error at its sharp-edged entry and its exit.
* same as the output inverter, and with about the same load
XMNM m n8 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM m n8 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* second half
XI9 m n9 vdd vss heiss_dly_stage
XI10 n9 n10 vdd vss heiss_dly_stage
XI11 n10 n11 vdd vss heiss_dly_stage
XI12 n11 n12 vdd vss heiss_dly_stage
XI13 n12 n13 vdd vss heiss_dly_stage
XI14 n13 n14 vdd vss heiss_dly_stage
XI15 n14 n15 vdd vss heiss_dly_stage
XI16 n15 n16 vdd vss heiss_dly_stage

* output inverter, drives about 10 fF of clock buffer input
XMNO out n16 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO out n16 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Each fine step switches a pair of half cells on adjacent nodes, so every code loads rising and falling nodes alike.
* Pairs alternate between the halves and between the coarse node sets.
XF0_1 n1 f0 vdd vss heiss_dly_half
XF0_2 n2 f0 vdd vss heiss_dly_half
XF1_11 n11 f1 vdd vss heiss_dly_half
XF1_12 n12 f1 vdd vss heiss_dly_half
XF2_7 n7 f2 vdd vss heiss_dly_half
XF2_8 n8 f2 vdd vss heiss_dly_half
XF3_13 n13 c2 vdd vss heiss_dly_half
XF3_14 n14 c2 vdd vss heiss_dly_half
XF4_5 n5 f4 vdd vss heiss_dly_half
XF4_6 n6 f4 vdd vss heiss_dly_half
XF5_15 n15 f5 vdd vss heiss_dly_half
XF5_16 n16 f5 vdd vss heiss_dly_half
XF6_3 n3 f6 vdd vss heiss_dly_half
XF6_4 n4 f6 vdd vss heiss_dly_half

* Each coarse group puts one unit on every node of its set. Groups alternate between the two sets.
XG0_1 n1 g0 vdd vss heiss_dly_unit
XG0_2 n2 g0 vdd vss heiss_dly_unit
XG0_5 n5 g0 vdd vss heiss_dly_unit
XG0_6 n6 g0 vdd vss heiss_dly_unit
XG0_9 n9 g0 vdd vss heiss_dly_unit
XG0_10 n10 g0 vdd vss heiss_dly_unit
XG0_13 n13 g0 vdd vss heiss_dly_unit
XG0_14 n14 g0 vdd vss heiss_dly_unit
XG1_3 n3 g1 vdd vss heiss_dly_unit
XG1_4 n4 g1 vdd vss heiss_dly_unit
XG1_7 n7 g1 vdd vss heiss_dly_unit
XG1_8 n8 g1 vdd vss heiss_dly_unit
XG1_11 n11 g1 vdd vss heiss_dly_unit
XG1_12 n12 g1 vdd vss heiss_dly_unit
XG1_15 n15 g1 vdd vss heiss_dly_unit
XG1_16 n16 g1 vdd vss heiss_dly_unit
XG2_1 n1 g2 vdd vss heiss_dly_unit
XG2_2 n2 g2 vdd vss heiss_dly_unit
XG2_5 n5 g2 vdd vss heiss_dly_unit
XG2_6 n6 g2 vdd vss heiss_dly_unit
XG2_9 n9 g2 vdd vss heiss_dly_unit
XG2_10 n10 g2 vdd vss heiss_dly_unit
XG2_13 n13 g2 vdd vss heiss_dly_unit
XG2_14 n14 g2 vdd vss heiss_dly_unit
XG3_3 n3 c5 vdd vss heiss_dly_unit
XG3_4 n4 c5 vdd vss heiss_dly_unit
XG3_7 n7 c5 vdd vss heiss_dly_unit
XG3_8 n8 c5 vdd vss heiss_dly_unit
XG3_11 n11 c5 vdd vss heiss_dly_unit
XG3_12 n12 c5 vdd vss heiss_dly_unit
XG3_15 n15 c5 vdd vss heiss_dly_unit
XG3_16 n16 c5 vdd vss heiss_dly_unit
XG4_1 n1 g4 vdd vss heiss_dly_unit
XG4_2 n2 g4 vdd vss heiss_dly_unit
XG4_5 n5 g4 vdd vss heiss_dly_unit
XG4_6 n6 g4 vdd vss heiss_dly_unit
XG4_9 n9 g4 vdd vss heiss_dly_unit
XG4_10 n10 g4 vdd vss heiss_dly_unit
XG4_13 n13 g4 vdd vss heiss_dly_unit
XG4_14 n14 g4 vdd vss heiss_dly_unit
XG5_3 n3 g5 vdd vss heiss_dly_unit
XG5_4 n4 g5 vdd vss heiss_dly_unit
XG5_7 n7 g5 vdd vss heiss_dly_unit
XG5_8 n8 g5 vdd vss heiss_dly_unit
XG5_11 n11 g5 vdd vss heiss_dly_unit
XG5_12 n12 g5 vdd vss heiss_dly_unit
XG5_15 n15 g5 vdd vss heiss_dly_unit
XG5_16 n16 g5 vdd vss heiss_dly_unit
XG6_1 n1 g6 vdd vss heiss_dly_unit
XG6_2 n2 g6 vdd vss heiss_dly_unit
XG6_5 n5 g6 vdd vss heiss_dly_unit
XG6_6 n6 g6 vdd vss heiss_dly_unit
XG6_9 n9 g6 vdd vss heiss_dly_unit
XG6_10 n10 g6 vdd vss heiss_dly_unit
XG6_13 n13 g6 vdd vss heiss_dly_unit
XG6_14 n14 g6 vdd vss heiss_dly_unit

* wire estimate, one stage of cells
CW1 n1 vss 2f
CW2 n2 vss 2f
CW3 n3 vss 2f
CW4 n4 vss 2f
CW5 n5 vss 2f
CW6 n6 vss 2f
CW7 n7 vss 2f
CW8 n8 vss 2f
CW9 n9 vss 2f
CW10 n10 vss 2f
CW11 n11 vss 2f
CW12 n12 vss 2f
CW13 n13 vss 2f
CW14 n14 vss 2f
CW15 n15 vss 2f
CW16 n16 vss 2f

* wire estimate, thermometer lines along the line
CLf0 f0 vss 5f
CLf1 f1 vss 5f
CLf2 f2 vss 5f
CLc2 c2 vss 5f
CLf4 f4 vss 5f
CLf5 f5 vss 5f
CLf6 f6 vss 5f
CLg0 g0 vss 5f
CLg1 g1 vss 5f
CLg2 g2 vss 5f
CLc5 c5 vss 5f
CLg4 g4 vss 5f
CLg5 g5 vss 5f
CLg6 g6 vss 5f
.ends
