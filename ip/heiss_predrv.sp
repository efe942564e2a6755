* Staggered predriver

* One unit of tap load
.subckt heiss_predrv_unit node stg0 stg1 vss
* 2.6 fF fixed part, five of them give 225 ps at slow with code 0
XC0 node vss sky130_fd_pr__cap_mim_m3_1 W=1.0 L=1.0
* switch sits on the node side so that an unselected plate floats off the node. Minimum width keeps its own junction, which loads every code, small.
XS1 node stg0 plate1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2.6 fF on stg0, the smallest MIM
XC1 plate1 vss sky130_fd_pr__cap_mim_m3_1 W=1.0 L=1.0
XS2 node stg1 plate2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4.8 fF on stg1. The switch passes only to VDD - Vt, so the switched
* plates count for less than their size and codes 1 to 3 step by about 1.4, 1.9 and 2.4.
XC2 plate2 vss sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4
.ends

* One tap, out = !((da | sa) & (db | sb) & c)
.subckt heiss_predrv_tap da sa db sb c node1 node2 out vdd vss
* OAI221 pull-down, three in series
* 0.9 um against 1.5 um P balances the rise and fall of gate to 10 ps
XNA1 nb da vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XNA2 nb sa vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XNB1 nc db nb vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XNB2 nc sb nb vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XNC gate c nc vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38

* OAI221 pull-up, pairs of two in series
XPA1 pa da vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA2 gate sa pa vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB1 pb db vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB2 gate sb pb vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPC gate c vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* 2.8 fF base load on every tap so that the first unit adds nearly as much delay as the fifth
XCA node1 vss sky130_fd_pr__cap_mim_m3_1 W=1.1 L=1.1
XCB node2 vss sky130_fd_pr__cap_mim_m3_1 W=1.1 L=1.1

* first delay stage, 0.84/2.1 um with 2.6 to 10 fF a unit gives about 22 ps a unit
* Splitting the delay over two nodes keeps each node settled within one UI, which removes the data-dependent spread.
XND1 node1 gate vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD1 node1 gate vdd vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78

* second delay stage, same size and load as the first
XND2 node2 node1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD2 node2 node1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78

* restore the slow node edge, sized to drive the output stage in about 40 ps
XN2 sharp node2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 sharp node2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.9 L=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38

* output stage, 2/4.4 um gives a 33 to 38 ps 20-80 edge into 9 gates of 3 fF and 10 fF of wire at tt
XN3 out sharp vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3 out sharp vdd vdd sky130_fd_pr__pfet_01v8 W=4.4 L=0.15 nf=2 ad=0.638 as=1.276 pd=4.98 ps=9.96
.ends

.subckt heiss_predrv din dind wr_en odt_en emph stg0 stg1
+ put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 vdd vss

* split din into true and complement
* 1/2.5 um input inverter keeps din near 6 fF and drives the TG fast enough that
* both din edges reach the taps within 10 ps of each other. The true side gets a 3/3 um inverter
* because its falling edge must keep the pull-down taps within 10 ps of the pull-up taps on the 2 um TG side.
XN0 dinb din vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0 dinb din vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN1 dint dinb vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1 dint dinb vdd vdd sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNT dinc vdd dinb vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT dinc vss dinb vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate, six taps
Cdint dint vss 5f
Cdinc dinc vss 5f

* split dind the same way for tap 5
XN0D dindb dind vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0D dindb dind vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN1D dindt dindb vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1D dindt dindb vdd vdd sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNTD dindc vdd dindb vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPTD dindc vss dindb vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate, six taps
Cdindt dindt vss 5f
Cdindc dindc vss 5f

* buffer static controls, minimum size because they are static
XNW wrb wr_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPW wrb wr_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO odtb odt_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO odtb odt_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE emphb emph vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPE emphb emph vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimate, six taps
Cwrb wrb vss 5f
Codtb odtb vss 5f

* tap 5 selects, sel5b = !(wr_en & !emph), seldb = !(wr_en & emph), minimum size because they are static
XNA5 sel5b wr_en n5a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB5 n5a emphb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA5 sel5b wr_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB5 sel5b emphb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA6 seldb wr_en n6a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB6 n6a emph vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA6 seldb wr_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB6 seldb emph vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up taps
* taps 0 to 4 see dind on an always-conducting input, so their gate sees the same
* stack state as tap 5 at every edge and the last spacing matches the others.
XU0 dinc wrb dindt vdd vdd nu0a nu0b put0 vdd vss heiss_predrv_tap
XU1 dinc wrb dindt vdd vdd nu1a nu1b put1 vdd vss heiss_predrv_tap
XU2 dinc wrb dindt vdd vdd nu2a nu2b put2 vdd vss heiss_predrv_tap
XU3 dinc wrb dindt vdd vdd nu3a nu3b put3 vdd vss heiss_predrv_tap
XU4 dinc wrb dindt vdd vdd nu4a nu4b put4 vdd vss heiss_predrv_tap
XU5 dinc sel5b dindt seldb vdd nu5a nu5b put5 vdd vss heiss_predrv_tap

* pull-down taps
XD0 dint wrb dindc vdd odtb nd0a nd0b pdt0 vdd vss heiss_predrv_tap
XD1 dint wrb dindc vdd odtb nd1a nd1b pdt1 vdd vss heiss_predrv_tap
XD2 dint wrb dindc vdd odtb nd2a nd2b pdt2 vdd vss heiss_predrv_tap
XD3 dint wrb dindc vdd odtb nd3a nd3b pdt3 vdd vss heiss_predrv_tap
XD4 dint wrb dindc vdd odtb nd4a nd4b pdt4 vdd vss heiss_predrv_tap
XD5 dint sel5b dindc seldb odtb nd5a nd5b pdt5 vdd vss heiss_predrv_tap

* k units of load on both nodes of tap k
XU1A1 nu1a stg0 stg1 vss heiss_predrv_unit
XU1B1 nu1b stg0 stg1 vss heiss_predrv_unit
XU2A1 nu2a stg0 stg1 vss heiss_predrv_unit
XU2A2 nu2a stg0 stg1 vss heiss_predrv_unit
XU2B1 nu2b stg0 stg1 vss heiss_predrv_unit
XU2B2 nu2b stg0 stg1 vss heiss_predrv_unit
XU3A1 nu3a stg0 stg1 vss heiss_predrv_unit
XU3A2 nu3a stg0 stg1 vss heiss_predrv_unit
XU3A3 nu3a stg0 stg1 vss heiss_predrv_unit
XU3B1 nu3b stg0 stg1 vss heiss_predrv_unit
XU3B2 nu3b stg0 stg1 vss heiss_predrv_unit
XU3B3 nu3b stg0 stg1 vss heiss_predrv_unit
XU4A1 nu4a stg0 stg1 vss heiss_predrv_unit
XU4A2 nu4a stg0 stg1 vss heiss_predrv_unit
XU4A3 nu4a stg0 stg1 vss heiss_predrv_unit
XU4A4 nu4a stg0 stg1 vss heiss_predrv_unit
XU4B1 nu4b stg0 stg1 vss heiss_predrv_unit
XU4B2 nu4b stg0 stg1 vss heiss_predrv_unit
XU4B3 nu4b stg0 stg1 vss heiss_predrv_unit
XU4B4 nu4b stg0 stg1 vss heiss_predrv_unit
XU5A1 nu5a stg0 stg1 vss heiss_predrv_unit
XU5A2 nu5a stg0 stg1 vss heiss_predrv_unit
XU5A3 nu5a stg0 stg1 vss heiss_predrv_unit
XU5A4 nu5a stg0 stg1 vss heiss_predrv_unit
XU5A5 nu5a stg0 stg1 vss heiss_predrv_unit
XU5B1 nu5b stg0 stg1 vss heiss_predrv_unit
XU5B2 nu5b stg0 stg1 vss heiss_predrv_unit
XU5B3 nu5b stg0 stg1 vss heiss_predrv_unit
XU5B4 nu5b stg0 stg1 vss heiss_predrv_unit
XU5B5 nu5b stg0 stg1 vss heiss_predrv_unit
XD1A1 nd1a stg0 stg1 vss heiss_predrv_unit
XD1B1 nd1b stg0 stg1 vss heiss_predrv_unit
XD2A1 nd2a stg0 stg1 vss heiss_predrv_unit
XD2A2 nd2a stg0 stg1 vss heiss_predrv_unit
XD2B1 nd2b stg0 stg1 vss heiss_predrv_unit
XD2B2 nd2b stg0 stg1 vss heiss_predrv_unit
XD3A1 nd3a stg0 stg1 vss heiss_predrv_unit
XD3A2 nd3a stg0 stg1 vss heiss_predrv_unit
XD3A3 nd3a stg0 stg1 vss heiss_predrv_unit
XD3B1 nd3b stg0 stg1 vss heiss_predrv_unit
XD3B2 nd3b stg0 stg1 vss heiss_predrv_unit
XD3B3 nd3b stg0 stg1 vss heiss_predrv_unit
XD4A1 nd4a stg0 stg1 vss heiss_predrv_unit
XD4A2 nd4a stg0 stg1 vss heiss_predrv_unit
XD4A3 nd4a stg0 stg1 vss heiss_predrv_unit
XD4A4 nd4a stg0 stg1 vss heiss_predrv_unit
XD4B1 nd4b stg0 stg1 vss heiss_predrv_unit
XD4B2 nd4b stg0 stg1 vss heiss_predrv_unit
XD4B3 nd4b stg0 stg1 vss heiss_predrv_unit
XD4B4 nd4b stg0 stg1 vss heiss_predrv_unit
XD5A1 nd5a stg0 stg1 vss heiss_predrv_unit
XD5A2 nd5a stg0 stg1 vss heiss_predrv_unit
XD5A3 nd5a stg0 stg1 vss heiss_predrv_unit
XD5A4 nd5a stg0 stg1 vss heiss_predrv_unit
XD5A5 nd5a stg0 stg1 vss heiss_predrv_unit
XD5B1 nd5b stg0 stg1 vss heiss_predrv_unit
XD5B2 nd5b stg0 stg1 vss heiss_predrv_unit
XD5B3 nd5b stg0 stg1 vss heiss_predrv_unit
XD5B4 nd5b stg0 stg1 vss heiss_predrv_unit
XD5B5 nd5b stg0 stg1 vss heiss_predrv_unit
.ends
