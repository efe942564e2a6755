* Staggered predriver

* Tap load for k units on the second node
* Each device carries m=k, so one instance holds all k units of a node. The switches are
* transmission gates, so a selected plate swings rail to rail on both edges.
.subckt heiss_predrv_load node f2 f2b f3 f3b f4 f4b vdd vss k=1
* 4.6 fF fixed part, with the switch junctions it sets code 0 near 230 ps at slow
XC0 node vss sky130_fd_pr__cap_mim_m3_1 W=1.52 L=1.52 m={k}
* 2.4 fF on f2, switch at 0.42/0.6 um keeps rising and falling sequences within 15 ps
XN2 node f2 plate2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={k}
XP2 node f2b plate2 vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={k}
XC2 plate2 vss sky130_fd_pr__cap_mim_m3_1 W=1.1 L=1.1 m={k}
* 6.1 fF on f3, switch grown with the plate so that its resistance does not shield it
XN3 node f3 plate3 vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={k}
XP3 node f3b plate3 vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m={k}
XC3 plate3 vss sky130_fd_pr__cap_mim_m3_1 W=1.74 L=1.74 m={k}
* 8.1 fF on f4, switch grown the same way
XN4 node f4 plate4 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={k}
XP4 node f4b plate4 vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 m={k}
XC4 plate4 vss sky130_fd_pr__cap_mim_m3_1 W=2.01 L=2.01 m={k}
.ends

* Tap load for k units on the first node, with the smallest plate added
.subckt heiss_predrv_load1 node f1 f1b f2 f2b f3 f3b f4 f4b vdd vss k=1
* 2 fF on f1 is the smallest MIM, so this plate sits on the first node only
XN1 node f1 plate1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={k}
XP1 node f1b plate1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={k}
XC1 plate1 vss sky130_fd_pr__cap_mim_m3_1 W=1.0 L=1.0 m={k}
* fixed part and the f2 to f4 plates as on the second node
XC0 node vss sky130_fd_pr__cap_mim_m3_1 W=1.52 L=1.52 m={k}
XN2 node f2 plate2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={k}
XP2 node f2b plate2 vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={k}
XC2 plate2 vss sky130_fd_pr__cap_mim_m3_1 W=1.1 L=1.1 m={k}
XN3 node f3 plate3 vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={k}
XP3 node f3b plate3 vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m={k}
XC3 plate3 vss sky130_fd_pr__cap_mim_m3_1 W=1.74 L=1.74 m={k}
XN4 node f4 plate4 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={k}
XP4 node f4b plate4 vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 m={k}
XC4 plate4 vss sky130_fd_pr__cap_mim_m3_1 W=2.01 L=2.01 m={k}
.ends

* One tap, two loaded stages, a restoring stage and the output
.subckt heiss_predrv_tap in node1 node2 out vdd vss
* 2.2/5.2 and 2.3/4.8 um set about 30 ps of tap spacing at code 0 at typical. The ratios
* balance the rising and falling sequences, since each edge passes one NMOS and one PMOS.
XN1 node1 in vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.15 nf=2 ad=0.319 as=0.638 pd=2.78 ps=5.56
XP1 node1 in vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
XN2 node2 node1 vss vss sky130_fd_pr__nfet_01v8 W=2.3 L=0.15 nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76
XP2 node2 node1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.8 L=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
* restore the slow node edge
XN3 sharp node2 vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XP3 sharp node2 vdd vdd sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56
* 2.2/6.1 um gives a 37 to 44 ps 20-80 edge at typical into the driver's 26 fF tap, about the tap spacing
XN4 out sharp vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.15 nf=2 ad=0.319 as=0.638 pd=2.78 ps=5.56
XP4 out sharp vdd vdd sky130_fd_pr__pfet_01v8 W=6.1 L=0.15 nf=2 ad=0.8845 as=1.769 pd=6.68 ps=13.36
.ends

* Tap input gate, out = (da | sa) & (db | sb) & c inverted
.subckt heiss_predrv_gate da sa db sb c out vdd vss
* 0.9/1.5 um drives only the buffer below
XNA1 nb da vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XNA2 nb sa vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XNB1 nc db nb vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XNB2 nc sb nb vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XNC mid c nc vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XPA1 pa da vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA2 mid sa pa vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB1 pb db vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB2 mid sb pb vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPC mid c vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* buffer into five first stages, about 75 fF with the wire, in four fingers
XNB mid2 mid vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPB mid2 mid vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36
XNO out mid2 vss vss sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=4 ad=0.29 as=0.87 pd=2.58 ps=7.74
XPO out mid2 vdd vdd sky130_fd_pr__pfet_01v8 W=9.0 L=0.15 nf=4 ad=0.6525 as=1.9575 pd=5.08 ps=15.24
.ends

.subckt heiss_predrv din dind wr_en odt_en emph stg0 stg1 stg2
+ put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 vdd vss

* split din into true and complement
* the transmission gate matches the true-side inverter's delay, so both sides switch together
XN0 dinb din vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0 dinb din vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN1 dint dinb vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1 dint dinb vdd vdd sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNT dinc vdd dinb vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT dinc vss dinb vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate, two gates
Cdint dint vss 3f
Cdinc dinc vss 3f

* split dind the same way
XN0D dindb dind vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0D dindb dind vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN1D dindt dindb vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1D dindt dindb vdd vdd sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNTD dindc vdd dindb vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPTD dindc vss dindb vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate, two gates
Cdindt dindt vss 3f
Cdindc dindc vss 3f

* buffer static controls, minimum size because they are static
XNW wrb wr_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPW wrb wr_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO odtb odt_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO odtb odt_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE emphb emph vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPE emphb emph vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decode tap 5 selects, sel5b = !(wr_en & !emph), seldb = !(wr_en & emph), minimum size
XNA5 sel5b wr_en n5a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB5 n5a emphb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA5 sel5b wr_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB5 sel5b emphb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA6 seldb wr_en n6a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB6 n6a emph vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA6 seldb wr_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB6 seldb emph vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decode the stagger code into four plate selects, minimum size because they are static
* f1 on codes 1 3, f2 on 2 3 6, f3 on 4 7, f4 on 5 6 7
XNB0 b0b stg0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB0 b0b stg0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1 b1b stg1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB1 b1b stg1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2 b2b stg2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 b2b stg2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* f1b = !(stg0 & !stg2)
XNF1A f1b stg0 nf1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF1B nf1 b2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF1A f1b stg0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF1B f1b b2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF1 f1 f1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF1 f1 f1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* f2 = !(!stg1 | stg2 & stg0)
XNF2A f2 stg2 nf2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF2B nf2 stg0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF2C f2 b1b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF2A pf2 stg2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF2B pf2 stg0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF2C f2 b1b pf2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF2 f2b f2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF2 f2b f2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* odd = stg1 ^ stg0, f3 = !(!stg2 | odd)
XNXA odd stg1 nxa vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNXB nxa stg0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNXC odd b1b nxc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNXD nxc b0b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPXA pxa stg1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPXB pxa stg0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPXC odd b1b pxa vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPXD odd b0b pxa vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF3A f3 b2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF3B f3 odd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF3A pf3 b2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF3B f3 odd pf3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF3 f3b f3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF3 f3b f3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* f4b = !(stg2 & (stg1 | stg0))
XNF4A f4b stg2 nf4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF4B nf4 stg1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF4C nf4 stg0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF4A f4b stg2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF4B pf4 stg1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF4C f4b stg0 pf4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF4 f4 f4b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF4 f4 f4b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap input gates, one for taps 0 to 4 and one for tap 5 on each side
XGU dinc wrb dindt vdd vdd upa vdd vss heiss_predrv_gate
XGU5 dinc sel5b dindt seldb vdd up5 vdd vss heiss_predrv_gate
XGD dint wrb dindc vdd odtb dna vdd vss heiss_predrv_gate
XGD5 dint sel5b dindc seldb odtb dn5 vdd vss heiss_predrv_gate

* wire estimate, five taps, and the same on the tap 5 nets
Cupa upa vss 10f
Cup5 up5 vss 10f
Cdna dna vss 10f
Cdn5 dn5 vss 10f

* load tap 5's gate like the four other taps on the shared gate, first-stage size
XNU5 vss up5 vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.15 nf=2 ad=0.319 as=0.638 pd=2.78 ps=5.56 m=4
XPU5 vdd up5 vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56 m=4
XND5 vss dn5 vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.15 nf=2 ad=0.319 as=0.638 pd=2.78 ps=5.56 m=4
XPD5 vdd dn5 vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56 m=4

* pull-up taps
XU0 upa nu0a nu0b put0 vdd vss heiss_predrv_tap
XU1 upa nu1a nu1b put1 vdd vss heiss_predrv_tap
XU2 upa nu2a nu2b put2 vdd vss heiss_predrv_tap
XU3 upa nu3a nu3b put3 vdd vss heiss_predrv_tap
XU4 upa nu4a nu4b put4 vdd vss heiss_predrv_tap
XU5 up5 nu5a nu5b put5 vdd vss heiss_predrv_tap

* pull-down taps
XD0 dna nd0a nd0b pdt0 vdd vss heiss_predrv_tap
XD1 dna nd1a nd1b pdt1 vdd vss heiss_predrv_tap
XD2 dna nd2a nd2b pdt2 vdd vss heiss_predrv_tap
XD3 dna nd3a nd3b pdt3 vdd vss heiss_predrv_tap
XD4 dna nd4a nd4b pdt4 vdd vss heiss_predrv_tap
XD5 dn5 nd5a nd5b pdt5 vdd vss heiss_predrv_tap

* k units on both nodes of tap k
XLU1A nu1a f1 f1b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load1 k=1
XLU1B nu1b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load k=1
XLU2A nu2a f1 f1b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load1 k=2
XLU2B nu2b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load k=2
XLU3A nu3a f1 f1b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load1 k=3
XLU3B nu3b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load k=3
XLU4A nu4a f1 f1b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load1 k=4
XLU4B nu4b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load k=4
XLU5A nu5a f1 f1b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load1 k=5
XLU5B nu5b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load k=5
XLD1A nd1a f1 f1b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load1 k=1
XLD1B nd1b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load k=1
XLD2A nd2a f1 f1b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load1 k=2
XLD2B nd2b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load k=2
XLD3A nd3a f1 f1b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load1 k=3
XLD3B nd3b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load k=3
XLD4A nd4a f1 f1b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load1 k=4
XLD4B nd4b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load k=4
XLD5A nd5a f1 f1b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load1 k=5
XLD5B nd5b f2 f2b f3 f3b f4 f4b vdd vss heiss_predrv_load k=5
.ends
