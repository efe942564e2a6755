* Strobe receiver

.subckt heiss_dqsrx dqs_t dqs_c en out outb vdd vss

* bias
XRB pb vss vss sky130_fd_pr__res_high_po_0p35 l=14 ; about 33 uA, same poly as the loads so that the load drop tracks
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for mirror accuracy

* input stage
XPT1 t1 pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 5:1, about 165 uA tail
XP1T a1 dqs_t t1 t1 sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; matched to XP1C
XP1C b1 dqs_c t1 t1 sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; area for matching and gm, 28 fF per pin beside 250 fF of pad
XR1A a1 vss vss sky130_fd_pr__res_high_po_0p69 l=8.1 ; about 4.5 kohm, drains near 0.4 V give a gain of 3 and keep the pair saturated at 0 V input
XR1B b1 vss vss sky130_fd_pr__res_high_po_0p69 l=8.1 ; matched to XR1A

* out comparator, co high when dqs_t is above dqs_c
XPTO tco pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 ; about 120 uA tail
XPDO do b1 tco vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; body at vdd lifts tco for headroom at co
XPOO co a1 tco vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matched to XPDO
XNDO do do vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; long for matching, at L = 0.15 the mirror set most of the offset
XNOO co do vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 1:1

* out gate and inverter
* XRFO holds co at the trip point of the gate, so the crossing does not depend on where the mirror balances.
* With en low the gate holds io high and out low, whatever the pair sees.
XI1NO io co ne vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small load on co
XI1EO ne en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; enable, 4 um under the 1 um input device puts the gate trip where co balances
XI1PO io co vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; trip near vdd/2
XI1FO io en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds io high, minimum for little load on io
XRFO io co vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 20 kohm, io swing about 1 V
XI2NO out io vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak pull-down, so the trip sits above vdd/2
XI2PO out io vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.5 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16 ; high trip moves the rising edge ahead to balance the slower rise of co

* outb comparator, inputs swapped
XPTQ tcq pb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 ; matched to XPTO
XPDQ dq a1 tcq vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matched to XPDO
XPOQ cq b1 tcq vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matched to XPOO
XNDQ dq dq vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matched to XNDO
XNOQ cq dq vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matched to XNOO

* outb gate and inverter, outb low while en is low
XI1NQ iq cq nq vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XI1NO
XI1EQ nq en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XI1EO
XI1PQ iq cq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XI1PO
XI1FQ iq en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to XI1FO
XRFQ iq cq vss sky130_fd_pr__res_high_po_0p35 l=20 ; matched to XRFO
XI2NQ outb iq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matched to XI2NO
XI2PQ outb iq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.5 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16 ; matched to XI2PO

* outb dummy load
* outb has no user in the strobe path, so it carries a copy of the delay line input and its wire here.
XDN dummy outb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the delay line input
XDP dummy outb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the delay line input
Cwire outb vss 5f ; wire estimate
.ends heiss_dqsrx
