* Supply decoupling

.subckt heiss_decap vddq vdd vss

* VDDQ to VSS, undamped
* 165 x 1.82 pF = 300 pF holds the rails together above the lead resonance
XCU vddq vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=165

* VDDQ to VSS, damped
* 330 x 1.82 pF = 600 pF behind 330 x 327 ohm = 0.99 ohm, near sqrt(1 nH / 900 pF)
* The resistor is the kit's generic high_po at 5.73 um, because ngspice drops m= on the
* fixed-width wrappers (their device sits one subcircuit deeper).
XCD vddq damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=330
XRD damp vss vss sky130_fd_pr__res_high_po W=5.73 L=4.5 m=330

* VDD to VSS
* 25 x 39.5 pF = 990 pF keeps the VDD lead in parallel up to the edge rate
* L = 5 um is 90% gate area, with 20 um fingers the channel adds only about 0.05 ohm
XMOS vss vdd vss vss sky130_fd_pr__nfet_01v8 W=1000 L=5 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.08 m=25
.ends
