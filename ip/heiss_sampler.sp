* PMOS-input StrongARM sampler

.subckt heiss_sampler inp inn clk q qb vdd vss

* clock inverters
XCKP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; tail and reset gates fall within the clock edge
XCKN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half the PMOS, equal edges
XKNP kn clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; drives the neutralising channels
XKNN kn clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same edge as clkb

* tail and input pair
XTAIL tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; about 0.5 mA peak, sets the integration time
XINP xp inp tail vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; 4.8 um2, 3.9 mV sigma, small for kickback
XINN xn inn tail vdd sky130_fd_pr__pfet_01v8 w=24 l=0.2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; matched to INP

* kickback neutralisation
* Each input also drives a dummy channel whose source and drain fall when the tail rises, so
* the charge that the pair's channel pulls from the input is returned at the same edge.
XDMP kn inp kn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=6 ad=2.32 as=3.0933 pd=17.74 ps=23.6533 ; two thirds of INP, its ends swing the whole rail
XDMN kn inn kn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=6 ad=2.32 as=3.0933 pd=17.74 ps=23.6533 ; matched to DMP

* regenerative latch
XLP1 an ap xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; small so the latch nodes stay light
XLP2 ap an xn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matched to LP1
XLN1 an ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regenerates from a low common mode
XLN2 ap an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to LN1

* reset switches
XRA1 an clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the latch nodes in the low phase
XRA2 ap clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to RA1
XRX1 xp clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the pair drains
XRX2 xn clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to RX1

* reset equalisers
XEQX xp clkb xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pair drains fall together whatever the last decision
XEQA an clkb ap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same for the latch nodes

* output inverters
XIAP apb ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal load on both latch nodes
XIAN apb ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; threshold below mid rail
XIBP anb an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to IAP
XIBN anb an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to IAN

* NAND set-reset latch
XSQP1 q apb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sets q into 7 fF
XSQP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds q
XSQN1 q apb sq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pull-down
XSQN2 sq qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pull-down
XSBP1 qb anb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sets qb into 7 fF
XSBP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds qb
XSBN1 qb anb sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pull-down
XSBN2 sb q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pull-down

.ends heiss_sampler
