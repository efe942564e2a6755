* Segmented NMOS-over-NMOS driver

.subckt heiss_drv
+ put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 puc0 puc1 puc2 puc3 puc4
+ puc5 puc6 puc7 puc8 puc9 puc10 puc11 puc12 puc13 puc14 puc15 puc16 puc17 puc18 puc19
+ puc20 puc21 puc22 puc23 puc24 puc25 puc26 puc27 puc28 puc29 puc30 puc31 puc32 puc33
+ puc34 puc35 puc36 puc37 puc38 puc39 puc40 puc41 puc42 puc43 puc44 puc45 puc46 puc47
+ pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8 pdc9 pdc10 pdc11 pdc12 pdc13 pdc14 pdc15
+ pdc16 pdc17 pdc18 pdc19 pdc20 pdc21 pdc22 pdc23 pdc24 pdc25 pdc26 pdc27 pdc28 pdc29
+ pdc30 pdc31 pdc32 pdc33 pdc34 pdc35 pdc36 pdc37 pdc38 pdc39 pdc40 pdc41 pdc42 pdc43
+ pdc44 pdc45 pdc46 pdc47 pad vddq vdd vss

* Tap wires
* Each tap runs about 80 um of met2 to its buffer (wire estimate)
Cput0 put0 vss 8f
Cput1 put1 vss 8f
Cput2 put2 vss 8f
Cput3 put3 vss 8f
Cput4 put4 vss 8f
Cput5 put5 vss 8f
Cpdt0 pdt0 vss 8f
Cpdt1 pdt1 vss 8f
Cpdt2 pdt2 vss 8f
Cpdt3 pdt3 vss 8f
Cpdt4 pdt4 vss 8f
Cpdt5 pdt5 vss 8f

* Pad bus
* The legs meet the pad on a shared bus about 60 um long (wire estimate)
Cpadbus pad vss 8f

* Pull-up tap buffers
* Every leg of a tap hangs on the tap's gate node whatever the code, so the load and the edge
* do not follow the trim. The output stage drives the node through one poly resistor.
* The input stage falls slowly and rises fast, so that in each transition the side that
* turns off lets go before the other side engages, and the pin current does not bunch late.
* tap 0
XApup0 pub0 put0 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 ; with the NMOS, tap input near 26 fF with the wire
XApun0 pub0 put0 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a quarter of the PMOS, so the tap turns on late
XBpup0 pud0 pub0 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; charges the tap's legs through the resistor
XBpun0 pud0 pub0 vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; weak, so the tap lets go slowly
XRGpu0 pud0 pug0 vss sky130_fd_pr__res_high_po_0p35 l=1.2 ; one gate resistor for the tap's nine legs, shorter than the pull-down's so the pull-up engages as the pull-down lets go
* wire estimate, nine legs along the row
Cpug0 pug0 vss 6f
* tap 1
XApup1 pub1 put1 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 ; with the NMOS, tap input near 26 fF with the wire
XApun1 pub1 put1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a quarter of the PMOS, so the tap turns on late
XBpup1 pud1 pub1 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; charges the tap's legs through the resistor
XBpun1 pud1 pub1 vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; weak, so the tap lets go slowly
XRGpu1 pud1 pug1 vss sky130_fd_pr__res_high_po_0p35 l=1.2 ; one gate resistor for the tap's nine legs, shorter than the pull-down's so the pull-up engages as the pull-down lets go
* wire estimate, nine legs along the row
Cpug1 pug1 vss 6f
* tap 2
XApup2 pub2 put2 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 ; with the NMOS, tap input near 26 fF with the wire
XApun2 pub2 put2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a quarter of the PMOS, so the tap turns on late
XBpup2 pud2 pub2 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; charges the tap's legs through the resistor
XBpun2 pud2 pub2 vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; weak, so the tap lets go slowly
XRGpu2 pud2 pug2 vss sky130_fd_pr__res_high_po_0p35 l=1.2 ; one gate resistor for the tap's nine legs, shorter than the pull-down's so the pull-up engages as the pull-down lets go
* wire estimate, nine legs along the row
Cpug2 pug2 vss 6f
* tap 3
XApup3 pub3 put3 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 ; with the NMOS, tap input near 26 fF with the wire
XApun3 pub3 put3 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a quarter of the PMOS, so the tap turns on late
XBpup3 pud3 pub3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; charges the tap's legs through the resistor
XBpun3 pud3 pub3 vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; weak, so the tap lets go slowly
XRGpu3 pud3 pug3 vss sky130_fd_pr__res_high_po_0p35 l=1.2 ; one gate resistor for the tap's nine legs, shorter than the pull-down's so the pull-up engages as the pull-down lets go
* wire estimate, nine legs along the row
Cpug3 pug3 vss 6f
* tap 4
XApup4 pub4 put4 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 ; with the NMOS, tap input near 26 fF with the wire
XApun4 pub4 put4 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a quarter of the PMOS, so the tap turns on late
XBpup4 pud4 pub4 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; charges the tap's legs through the resistor
XBpun4 pud4 pub4 vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; weak, so the tap lets go slowly
XRGpu4 pud4 pug4 vss sky130_fd_pr__res_high_po_0p35 l=1.2 ; one gate resistor for the tap's nine legs, shorter than the pull-down's so the pull-up engages as the pull-down lets go
* wire estimate, nine legs along the row
Cpug4 pug4 vss 6f
* tap 5
XApup5 pub5 put5 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 ; with the NMOS, tap input near 26 fF with the wire
XApun5 pub5 put5 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a quarter of the PMOS, so the tap turns on late
XBpup5 pud5 pub5 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; charges the tap's legs through the resistor
XBpun5 pud5 pub5 vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; weak, so the tap lets go slowly
XRGpu5 pud5 pug5 vss sky130_fd_pr__res_high_po_0p35 l=1.2 ; one gate resistor for the tap's nine legs, shorter than the pull-down's so the pull-up engages as the pull-down lets go
* wire estimate, nine legs along the row
Cpug5 pug5 vss 6f

* Pull-down tap buffers
* As on the pull-up side.
* tap 0
XApdp0 pdb0 pdt0 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 ; with the NMOS, tap input near 26 fF with the wire
XApdn0 pdb0 pdt0 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a quarter of the PMOS, so the tap turns on late
XBpdp0 pdd0 pdb0 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; charges the tap's legs through the resistor
XBpdn0 pdd0 pdb0 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; discharges through the resistor
XRGpd0 pdd0 pdg0 vss sky130_fd_pr__res_high_po_0p35 l=2.0 ; one gate resistor for the tap's nine legs
* wire estimate, nine legs along the row
Cpdg0 pdg0 vss 6f
* tap 1
XApdp1 pdb1 pdt1 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 ; with the NMOS, tap input near 26 fF with the wire
XApdn1 pdb1 pdt1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a quarter of the PMOS, so the tap turns on late
XBpdp1 pdd1 pdb1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; charges the tap's legs through the resistor
XBpdn1 pdd1 pdb1 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; discharges through the resistor
XRGpd1 pdd1 pdg1 vss sky130_fd_pr__res_high_po_0p35 l=2.0 ; one gate resistor for the tap's nine legs
* wire estimate, nine legs along the row
Cpdg1 pdg1 vss 6f
* tap 2
XApdp2 pdb2 pdt2 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 ; with the NMOS, tap input near 26 fF with the wire
XApdn2 pdb2 pdt2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a quarter of the PMOS, so the tap turns on late
XBpdp2 pdd2 pdb2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; charges the tap's legs through the resistor
XBpdn2 pdd2 pdb2 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; discharges through the resistor
XRGpd2 pdd2 pdg2 vss sky130_fd_pr__res_high_po_0p35 l=2.0 ; one gate resistor for the tap's nine legs
* wire estimate, nine legs along the row
Cpdg2 pdg2 vss 6f
* tap 3
XApdp3 pdb3 pdt3 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 ; with the NMOS, tap input near 26 fF with the wire
XApdn3 pdb3 pdt3 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a quarter of the PMOS, so the tap turns on late
XBpdp3 pdd3 pdb3 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; charges the tap's legs through the resistor
XBpdn3 pdd3 pdb3 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; discharges through the resistor
XRGpd3 pdd3 pdg3 vss sky130_fd_pr__res_high_po_0p35 l=2.0 ; one gate resistor for the tap's nine legs
* wire estimate, nine legs along the row
Cpdg3 pdg3 vss 6f
* tap 4
XApdp4 pdb4 pdt4 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 ; with the NMOS, tap input near 26 fF with the wire
XApdn4 pdb4 pdt4 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a quarter of the PMOS, so the tap turns on late
XBpdp4 pdd4 pdb4 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; charges the tap's legs through the resistor
XBpdn4 pdd4 pdb4 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; discharges through the resistor
XRGpd4 pdd4 pdg4 vss sky130_fd_pr__res_high_po_0p35 l=2.0 ; one gate resistor for the tap's nine legs
* wire estimate, nine legs along the row
Cpdg4 pdg4 vss 6f
* tap 5
XApdp5 pdb5 pdt5 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 ; with the NMOS, tap input near 26 fF with the wire
XApdn5 pdb5 pdt5 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; a quarter of the PMOS, so the tap turns on late
XBpdp5 pdd5 pdb5 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; charges the tap's legs through the resistor
XBpdn5 pdd5 pdb5 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; discharges through the resistor
XRGpd5 pdd5 pdg5 vss sky130_fd_pr__res_high_po_0p35 l=2.0 ; one gate resistor for the tap's nine legs
* wire estimate, nine legs along the row
Cpdg5 pdg5 vss 6f

* Fixed pull-up legs
* The fixed drive falls from 21% on tap 0 to 17% on tap 4. The other side's legs are still on
* while the first taps switch and shunt their current, and equal taps bunch the slope late.
XLfpu0 vddq pug0 pad vss sky130_fd_pr__nfet_01v8 W=3.22 L=0.15 nf=3 ad=0.623 as=0.623 pd=5.45 ps=5.45 ; 21% of the fixed drive, code 0 near 58 ohm at fast
XLfpu1 vddq pug1 pad vss sky130_fd_pr__nfet_01v8 W=3.07 L=0.15 nf=3 ad=0.594 as=0.594 pd=5.25 ps=5.25 ; 20% of the fixed drive
XLfpu2 vddq pug2 pad vss sky130_fd_pr__nfet_01v8 W=2.92 L=0.15 nf=3 ad=0.565 as=0.565 pd=5.05 ps=5.05 ; 19% of the fixed drive
XLfpu3 vddq pug3 pad vss sky130_fd_pr__nfet_01v8 W=2.77 L=0.15 nf=3 ad=0.536 as=0.536 pd=4.85 ps=4.85 ; 18% of the fixed drive
XLfpu4 vddq pug4 pad vss sky130_fd_pr__nfet_01v8 W=2.62 L=0.15 nf=3 ad=0.507 as=0.507 pd=4.65 ps=4.65 ; 17% of the fixed drive
XLfpu5 vddq pug5 pad vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 5% of the fixed drive, tap 5 near 11.5% at the slow corner's codes

* Trim pull-up legs
* Each leg is a switching device on the pad under an enable on VDDQ, and adds 3% of the
* conductance below it at typical. The enable is three times the leg's width, so it adds about
* 40% to the leg's resistance, and its gate sits at VDD or 0 with the code bit.
* trim 0 on tap 0
XEpu0 vddq puc0 pux0 vss sky130_fd_pr__nfet_01v8 W=1.89 L=0.15 nf=1 ad=0.548 as=0.548 pd=4.36 ps=4.36 ; enable, three times the leg
XLpu0 pux0 pug0 pad vss sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84 ; 3% step at typical
* trim 1 on tap 1
XEpu1 vddq puc1 pux1 vss sky130_fd_pr__nfet_01v8 W=1.945 L=0.15 nf=1 ad=0.564 as=0.564 pd=4.47 ps=4.47 ; enable, three times the leg
XLpu1 pux1 pug1 pad vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; 3% step at typical
* trim 2 on tap 2
XEpu2 vddq puc2 pux2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; enable, three times the leg
XLpu2 pux2 pug2 pad vss sky130_fd_pr__nfet_01v8 W=0.665 L=0.15 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 ; 3% step at typical
* trim 3 on tap 3
XEpu3 vddq puc3 pux3 vss sky130_fd_pr__nfet_01v8 W=2.06 L=0.15 nf=2 ad=0.299 as=0.597 pd=2.64 ps=5.28 ; enable, three times the leg
XLpu3 pux3 pug3 pad vss sky130_fd_pr__nfet_01v8 W=0.685 L=0.15 nf=1 ad=0.199 as=0.199 pd=1.95 ps=1.95 ; 3% step at typical
* trim 4 on tap 4
XEpu4 vddq puc4 pux4 vss sky130_fd_pr__nfet_01v8 W=2.12 L=0.15 nf=2 ad=0.307 as=0.615 pd=2.7 ps=5.4 ; enable, three times the leg
XLpu4 pux4 pug4 pad vss sky130_fd_pr__nfet_01v8 W=0.705 L=0.15 nf=1 ad=0.204 as=0.204 pd=1.99 ps=1.99 ; 3% step at typical
* trim 5 on tap 5
XEpu5 vddq puc5 pux5 vss sky130_fd_pr__nfet_01v8 W=2.18 L=0.15 nf=2 ad=0.316 as=0.632 pd=2.76 ps=5.52 ; enable, three times the leg
XLpu5 pux5 pug5 pad vss sky130_fd_pr__nfet_01v8 W=0.725 L=0.15 nf=1 ad=0.21 as=0.21 pd=2.03 ps=2.03 ; 3% step at typical
* trim 6 on tap 0
XEpu6 vddq puc6 pux6 vss sky130_fd_pr__nfet_01v8 W=2.245 L=0.15 nf=2 ad=0.326 as=0.651 pd=2.83 ps=5.65 ; enable, three times the leg
XLpu6 pux6 pug0 pad vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08 ; 3% step at typical
* trim 7 on tap 1
XEpu7 vddq puc7 pux7 vss sky130_fd_pr__nfet_01v8 W=2.31 L=0.15 nf=2 ad=0.335 as=0.67 pd=2.89 ps=5.78 ; enable, three times the leg
XLpu7 pux7 pug1 pad vss sky130_fd_pr__nfet_01v8 W=0.77 L=0.15 nf=1 ad=0.223 as=0.223 pd=2.12 ps=2.12 ; 3% step at typical
* trim 8 on tap 2
XEpu8 vddq puc8 pux8 vss sky130_fd_pr__nfet_01v8 W=2.375 L=0.15 nf=2 ad=0.344 as=0.689 pd=2.96 ps=5.91 ; enable, three times the leg
XLpu8 pux8 pug2 pad vss sky130_fd_pr__nfet_01v8 W=0.79 L=0.15 nf=1 ad=0.229 as=0.229 pd=2.16 ps=2.16 ; 3% step at typical
* trim 9 on tap 3
XEpu9 vddq puc9 pux9 vss sky130_fd_pr__nfet_01v8 W=2.445 L=0.15 nf=2 ad=0.355 as=0.709 pd=3.02 ps=6.05 ; enable, three times the leg
XLpu9 pux9 pug3 pad vss sky130_fd_pr__nfet_01v8 W=0.815 L=0.15 nf=1 ad=0.236 as=0.236 pd=2.21 ps=2.21 ; 3% step at typical
* trim 10 on tap 4
XEpu10 vddq puc10 pux10 vss sky130_fd_pr__nfet_01v8 W=2.515 L=0.15 nf=2 ad=0.365 as=0.729 pd=3.1 ps=6.19 ; enable, three times the leg
XLpu10 pux10 pug4 pad vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 3% step at typical
* trim 11 on tap 5
XEpu11 vddq puc11 pux11 vss sky130_fd_pr__nfet_01v8 W=2.59 L=0.15 nf=2 ad=0.376 as=0.751 pd=3.17 ps=6.34 ; enable, three times the leg
XLpu11 pux11 pug5 pad vss sky130_fd_pr__nfet_01v8 W=0.865 L=0.15 nf=1 ad=0.251 as=0.251 pd=2.31 ps=2.31 ; 3% step at typical
* trim 12 on tap 0
XEpu12 vddq puc12 pux12 vss sky130_fd_pr__nfet_01v8 W=2.665 L=0.15 nf=2 ad=0.386 as=0.773 pd=3.25 ps=6.49 ; enable, three times the leg
XLpu12 pux12 pug0 pad vss sky130_fd_pr__nfet_01v8 W=0.89 L=0.15 nf=1 ad=0.258 as=0.258 pd=2.36 ps=2.36 ; 3% step at typical
* trim 13 on tap 1
XEpu13 vddq puc13 pux13 vss sky130_fd_pr__nfet_01v8 W=2.74 L=0.15 nf=2 ad=0.397 as=0.795 pd=3.32 ps=6.64 ; enable, three times the leg
XLpu13 pux13 pug1 pad vss sky130_fd_pr__nfet_01v8 W=0.915 L=0.15 nf=1 ad=0.265 as=0.265 pd=2.41 ps=2.41 ; 3% step at typical
* trim 14 on tap 2
XEpu14 vddq puc14 pux14 vss sky130_fd_pr__nfet_01v8 W=2.82 L=0.15 nf=2 ad=0.409 as=0.818 pd=3.4 ps=6.8 ; enable, three times the leg
XLpu14 pux14 pug2 pad vss sky130_fd_pr__nfet_01v8 W=0.94 L=0.15 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46 ; 3% step at typical
* trim 15 on tap 3
XEpu15 vddq puc15 pux15 vss sky130_fd_pr__nfet_01v8 W=2.9 L=0.15 nf=2 ad=0.42 as=0.841 pd=3.48 ps=6.96 ; enable, three times the leg
XLpu15 pux15 pug3 pad vss sky130_fd_pr__nfet_01v8 W=0.965 L=0.15 nf=1 ad=0.28 as=0.28 pd=2.51 ps=2.51 ; 3% step at typical
* trim 16 on tap 4
XEpu16 vddq puc16 pux16 vss sky130_fd_pr__nfet_01v8 W=2.985 L=0.15 nf=2 ad=0.433 as=0.866 pd=3.56 ps=7.13 ; enable, three times the leg
XLpu16 pux16 pug4 pad vss sky130_fd_pr__nfet_01v8 W=0.995 L=0.15 nf=1 ad=0.289 as=0.289 pd=2.57 ps=2.57 ; 3% step at typical
* trim 17 on tap 5
XEpu17 vddq puc17 pux17 vss sky130_fd_pr__nfet_01v8 W=3.075 L=0.15 nf=2 ad=0.446 as=0.892 pd=3.66 ps=7.31 ; enable, three times the leg
XLpu17 pux17 pug5 pad vss sky130_fd_pr__nfet_01v8 W=1.025 L=0.15 nf=1 ad=0.297 as=0.297 pd=2.63 ps=2.63 ; 3% step at typical
* trim 18 on tap 0
XEpu18 vddq puc18 pux18 vss sky130_fd_pr__nfet_01v8 W=3.16 L=0.15 nf=2 ad=0.458 as=0.916 pd=3.74 ps=7.48 ; enable, three times the leg
XLpu18 pux18 pug0 pad vss sky130_fd_pr__nfet_01v8 W=1.055 L=0.15 nf=1 ad=0.306 as=0.306 pd=2.69 ps=2.69 ; 3% step at typical
* trim 19 on tap 1
XEpu19 vddq puc19 pux19 vss sky130_fd_pr__nfet_01v8 W=3.255 L=0.15 nf=2 ad=0.472 as=0.944 pd=3.83 ps=7.67 ; enable, three times the leg
XLpu19 pux19 pug1 pad vss sky130_fd_pr__nfet_01v8 W=1.085 L=0.15 nf=1 ad=0.315 as=0.315 pd=2.75 ps=2.75 ; 3% step at typical
* trim 20 on tap 2
XEpu20 vddq puc20 pux20 vss sky130_fd_pr__nfet_01v8 W=3.35 L=0.15 nf=2 ad=0.486 as=0.971 pd=3.93 ps=7.86 ; enable, three times the leg
XLpu20 pux20 pug2 pad vss sky130_fd_pr__nfet_01v8 W=1.115 L=0.15 nf=1 ad=0.323 as=0.323 pd=2.81 ps=2.81 ; 3% step at typical
* trim 21 on tap 3
XEpu21 vddq puc21 pux21 vss sky130_fd_pr__nfet_01v8 W=3.445 L=0.15 nf=2 ad=0.5 as=0.999 pd=4.03 ps=8.05 ; enable, three times the leg
XLpu21 pux21 pug3 pad vss sky130_fd_pr__nfet_01v8 W=1.15 L=0.15 nf=1 ad=0.334 as=0.334 pd=2.88 ps=2.88 ; 3% step at typical
* trim 22 on tap 4
XEpu22 vddq puc22 pux22 vss sky130_fd_pr__nfet_01v8 W=3.545 L=0.15 nf=2 ad=0.514 as=1.03 pd=4.12 ps=8.25 ; enable, three times the leg
XLpu22 pux22 pug4 pad vss sky130_fd_pr__nfet_01v8 W=1.18 L=0.15 nf=1 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; 3% step at typical
* trim 23 on tap 5
XEpu23 vddq puc23 pux23 vss sky130_fd_pr__nfet_01v8 W=3.65 L=0.15 nf=2 ad=0.529 as=1.06 pd=4.23 ps=8.46 ; enable, three times the leg
XLpu23 pux23 pug5 pad vss sky130_fd_pr__nfet_01v8 W=1.215 L=0.15 nf=1 ad=0.352 as=0.352 pd=3.01 ps=3.01 ; 3% step at typical
* trim 24 on tap 0
XEpu24 vddq puc24 pux24 vss sky130_fd_pr__nfet_01v8 W=3.755 L=0.15 nf=2 ad=0.544 as=1.09 pd=4.33 ps=8.67 ; enable, three times the leg
XLpu24 pux24 pug0 pad vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08 ; 3% step at typical
* trim 25 on tap 1
XEpu25 vddq puc25 pux25 vss sky130_fd_pr__nfet_01v8 W=3.86 L=0.15 nf=2 ad=0.56 as=1.12 pd=4.44 ps=8.88 ; enable, three times the leg
XLpu25 pux25 pug1 pad vss sky130_fd_pr__nfet_01v8 W=1.285 L=0.15 nf=1 ad=0.373 as=0.373 pd=3.15 ps=3.15 ; 3% step at typical
* trim 26 on tap 2
XEpu26 vddq puc26 pux26 vss sky130_fd_pr__nfet_01v8 W=3.975 L=0.15 nf=2 ad=0.576 as=1.15 pd=4.55 ps=9.11 ; enable, three times the leg
XLpu26 pux26 pug2 pad vss sky130_fd_pr__nfet_01v8 W=1.325 L=0.15 nf=1 ad=0.384 as=0.384 pd=3.23 ps=3.23 ; 3% step at typical
* trim 27 on tap 3
XEpu27 vddq puc27 pux27 vss sky130_fd_pr__nfet_01v8 W=4.09 L=0.15 nf=3 ad=0.791 as=0.791 pd=6.61 ps=6.61 ; enable, three times the leg
XLpu27 pux27 pug3 pad vss sky130_fd_pr__nfet_01v8 W=1.365 L=0.15 nf=1 ad=0.396 as=0.396 pd=3.31 ps=3.31 ; 3% step at typical
* trim 28 on tap 4
XEpu28 vddq puc28 pux28 vss sky130_fd_pr__nfet_01v8 W=4.21 L=0.15 nf=3 ad=0.814 as=0.814 pd=6.77 ps=6.77 ; enable, three times the leg
XLpu28 pux28 pug4 pad vss sky130_fd_pr__nfet_01v8 W=1.405 L=0.15 nf=1 ad=0.407 as=0.407 pd=3.39 ps=3.39 ; 3% step at typical
* trim 29 on tap 5
XEpu29 vddq puc29 pux29 vss sky130_fd_pr__nfet_01v8 W=4.33 L=0.15 nf=3 ad=0.837 as=0.837 pd=6.93 ps=6.93 ; enable, three times the leg
XLpu29 pux29 pug5 pad vss sky130_fd_pr__nfet_01v8 W=1.445 L=0.15 nf=1 ad=0.419 as=0.419 pd=3.47 ps=3.47 ; 3% step at typical
* trim 30 on tap 0
XEpu30 vddq puc30 pux30 vss sky130_fd_pr__nfet_01v8 W=4.455 L=0.15 nf=3 ad=0.861 as=0.861 pd=7.1 ps=7.1 ; enable, three times the leg
XLpu30 pux30 pug0 pad vss sky130_fd_pr__nfet_01v8 W=1.485 L=0.15 nf=1 ad=0.431 as=0.431 pd=3.55 ps=3.55 ; 3% step at typical
* trim 31 on tap 1
XEpu31 vddq puc31 pux31 vss sky130_fd_pr__nfet_01v8 W=4.585 L=0.15 nf=3 ad=0.886 as=0.886 pd=7.27 ps=7.27 ; enable, three times the leg
XLpu31 pux31 pug1 pad vss sky130_fd_pr__nfet_01v8 W=1.53 L=0.15 nf=1 ad=0.444 as=0.444 pd=3.64 ps=3.64 ; 3% step at typical
* trim 32 on tap 2
XEpu32 vddq puc32 pux32 vss sky130_fd_pr__nfet_01v8 W=4.72 L=0.15 nf=3 ad=0.913 as=0.913 pd=7.45 ps=7.45 ; enable, three times the leg
XLpu32 pux32 pug2 pad vss sky130_fd_pr__nfet_01v8 W=1.575 L=0.15 nf=1 ad=0.457 as=0.457 pd=3.73 ps=3.73 ; 3% step at typical
* trim 33 on tap 3
XEpu33 vddq puc33 pux33 vss sky130_fd_pr__nfet_01v8 W=4.855 L=0.15 nf=3 ad=0.939 as=0.939 pd=7.63 ps=7.63 ; enable, three times the leg
XLpu33 pux33 pug3 pad vss sky130_fd_pr__nfet_01v8 W=1.62 L=0.15 nf=1 ad=0.47 as=0.47 pd=3.82 ps=3.82 ; 3% step at typical
* trim 34 on tap 4
XEpu34 vddq puc34 pux34 vss sky130_fd_pr__nfet_01v8 W=4.995 L=0.15 nf=3 ad=0.966 as=0.966 pd=7.82 ps=7.82 ; enable, three times the leg
XLpu34 pux34 pug4 pad vss sky130_fd_pr__nfet_01v8 W=1.665 L=0.15 nf=1 ad=0.483 as=0.483 pd=3.91 ps=3.91 ; 3% step at typical
* trim 35 on tap 5
XEpu35 vddq puc35 pux35 vss sky130_fd_pr__nfet_01v8 W=5.14 L=0.15 nf=3 ad=0.994 as=0.994 pd=8.01 ps=8.01 ; enable, three times the leg
XLpu35 pux35 pug5 pad vss sky130_fd_pr__nfet_01v8 W=1.715 L=0.15 nf=1 ad=0.497 as=0.497 pd=4.01 ps=4.01 ; 3% step at typical
* trim 36 on tap 0
XEpu36 vddq puc36 pux36 vss sky130_fd_pr__nfet_01v8 W=5.29 L=0.15 nf=3 ad=1.02 as=1.02 pd=8.21 ps=8.21 ; enable, three times the leg
XLpu36 pux36 pug0 pad vss sky130_fd_pr__nfet_01v8 W=1.765 L=0.15 nf=1 ad=0.512 as=0.512 pd=4.11 ps=4.11 ; 3% step at typical
* trim 37 on tap 1
XEpu37 vddq puc37 pux37 vss sky130_fd_pr__nfet_01v8 W=5.445 L=0.15 nf=3 ad=1.05 as=1.05 pd=8.42 ps=8.42 ; enable, three times the leg
XLpu37 pux37 pug1 pad vss sky130_fd_pr__nfet_01v8 W=1.815 L=0.15 nf=1 ad=0.526 as=0.526 pd=4.21 ps=4.21 ; 3% step at typical
* trim 38 on tap 2
XEpu38 vddq puc38 pux38 vss sky130_fd_pr__nfet_01v8 W=5.6 L=0.15 nf=3 ad=1.08 as=1.08 pd=8.63 ps=8.63 ; enable, three times the leg
XLpu38 pux38 pug2 pad vss sky130_fd_pr__nfet_01v8 W=1.865 L=0.15 nf=1 ad=0.541 as=0.541 pd=4.31 ps=4.31 ; 3% step at typical
* trim 39 on tap 3
XEpu39 vddq puc39 pux39 vss sky130_fd_pr__nfet_01v8 W=5.765 L=0.15 nf=3 ad=1.11 as=1.11 pd=8.85 ps=8.85 ; enable, three times the leg
XLpu39 pux39 pug3 pad vss sky130_fd_pr__nfet_01v8 W=1.92 L=0.15 nf=1 ad=0.557 as=0.557 pd=4.42 ps=4.42 ; 3% step at typical
* trim 40 on tap 4
XEpu40 vddq puc40 pux40 vss sky130_fd_pr__nfet_01v8 W=5.93 L=0.15 nf=3 ad=1.15 as=1.15 pd=9.07 ps=9.07 ; enable, three times the leg
XLpu40 pux40 pug4 pad vss sky130_fd_pr__nfet_01v8 W=1.975 L=0.15 nf=1 ad=0.573 as=0.573 pd=4.53 ps=4.53 ; 3% step at typical
* trim 41 on tap 5
XEpu41 vddq puc41 pux41 vss sky130_fd_pr__nfet_01v8 W=6.1 L=0.15 nf=4 ad=0.885 as=1.33 pd=7.26 ps=10.9 ; enable, three times the leg
XLpu41 pux41 pug5 pad vss sky130_fd_pr__nfet_01v8 W=2.035 L=0.15 nf=2 ad=0.295 as=0.59 pd=2.62 ps=5.23 ; 3% step at typical
* trim 42 on tap 0
XEpu42 vddq puc42 pux42 vss sky130_fd_pr__nfet_01v8 W=6.28 L=0.15 nf=4 ad=0.911 as=1.37 pd=7.44 ps=11.2 ; enable, three times the leg
XLpu42 pux42 pug0 pad vss sky130_fd_pr__nfet_01v8 W=2.095 L=0.15 nf=2 ad=0.304 as=0.608 pd=2.68 ps=5.35 ; 3% step at typical
* trim 43 on tap 1
XEpu43 vddq puc43 pux43 vss sky130_fd_pr__nfet_01v8 W=6.46 L=0.15 nf=4 ad=0.937 as=1.41 pd=7.62 ps=11.4 ; enable, three times the leg
XLpu43 pux43 pug1 pad vss sky130_fd_pr__nfet_01v8 W=2.155 L=0.15 nf=2 ad=0.312 as=0.625 pd=2.74 ps=5.47 ; 3% step at typical
* trim 44 on tap 2
XEpu44 vddq puc44 pux44 vss sky130_fd_pr__nfet_01v8 W=6.65 L=0.15 nf=4 ad=0.964 as=1.45 pd=7.81 ps=11.7 ; enable, three times the leg
XLpu44 pux44 pug2 pad vss sky130_fd_pr__nfet_01v8 W=2.215 L=0.15 nf=2 ad=0.321 as=0.642 pd=2.79 ps=5.59 ; 3% step at typical
* trim 45 on tap 3
XEpu45 vddq puc45 pux45 vss sky130_fd_pr__nfet_01v8 W=6.84 L=0.15 nf=4 ad=0.992 as=1.49 pd=8 ps=12 ; enable, three times the leg
XLpu45 pux45 pug3 pad vss sky130_fd_pr__nfet_01v8 W=2.28 L=0.15 nf=2 ad=0.331 as=0.661 pd=2.86 ps=5.72 ; 3% step at typical
* trim 46 on tap 4
XEpu46 vddq puc46 pux46 vss sky130_fd_pr__nfet_01v8 W=7.04 L=0.15 nf=4 ad=1.02 as=1.53 pd=8.2 ps=12.3 ; enable, three times the leg
XLpu46 pux46 pug4 pad vss sky130_fd_pr__nfet_01v8 W=2.345 L=0.15 nf=2 ad=0.34 as=0.68 pd=2.93 ps=5.85 ; 3% step at typical
* trim 47 on tap 5
XEpu47 vddq puc47 pux47 vss sky130_fd_pr__nfet_01v8 W=7.245 L=0.15 nf=4 ad=1.05 as=1.58 pd=8.4 ps=12.6 ; enable, three times the leg
XLpu47 pux47 pug5 pad vss sky130_fd_pr__nfet_01v8 W=2.415 L=0.15 nf=2 ad=0.35 as=0.7 pd=3 ps=5.99 ; 3% step at typical

* Fixed pull-down legs
* Graded from tap 0 to tap 4 as on the pull-up side.
XLfpd0 pad pdg0 vss vss sky130_fd_pr__nfet_01v8 W=2.575 L=0.15 nf=3 ad=0.498 as=0.498 pd=4.59 ps=4.59 ; 21% of the fixed drive, code 0 near 58 ohm at fast
XLfpd1 pad pdg1 vss vss sky130_fd_pr__nfet_01v8 W=2.455 L=0.15 nf=3 ad=0.475 as=0.475 pd=4.43 ps=4.43 ; 20% of the fixed drive
XLfpd2 pad pdg2 vss vss sky130_fd_pr__nfet_01v8 W=2.335 L=0.15 nf=3 ad=0.451 as=0.451 pd=4.27 ps=4.27 ; 19% of the fixed drive
XLfpd3 pad pdg3 vss vss sky130_fd_pr__nfet_01v8 W=2.215 L=0.15 nf=3 ad=0.428 as=0.428 pd=4.11 ps=4.11 ; 18% of the fixed drive
XLfpd4 pad pdg4 vss vss sky130_fd_pr__nfet_01v8 W=2.095 L=0.15 nf=3 ad=0.405 as=0.405 pd=3.95 ps=3.95 ; 17% of the fixed drive
XLfpd5 pad pdg5 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 5% of the fixed drive, tap 5 near 11.5% at the slow corner's codes

* Trim pull-down legs
* Each leg is a switching device on the pad over an enable on VSS, as on the pull-up side.
* A leg whose enable is off still switches its gate with the tap, so the tap's load never follows the code.
* trim 0 on tap 0
XLpd0 pad pdg0 pdx0 vss sky130_fd_pr__nfet_01v8 W=0.485 L=0.15 nf=1 ad=0.141 as=0.141 pd=1.55 ps=1.55 ; 3% step at typical
XEpd0 pdx0 pdc0 vss vss sky130_fd_pr__nfet_01v8 W=1.46 L=0.15 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5 ; enable, three times the leg
* trim 1 on tap 1
XLpd1 pad pdg1 pdx1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 3% step at typical
XEpd1 pdx1 pdc1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; enable, three times the leg
* trim 2 on tap 2
XLpd2 pad pdg2 pdx2 vss sky130_fd_pr__nfet_01v8 W=0.515 L=0.15 nf=1 ad=0.149 as=0.149 pd=1.61 ps=1.61 ; 3% step at typical
XEpd2 pdx2 pdc2 vss vss sky130_fd_pr__nfet_01v8 W=1.545 L=0.15 nf=1 ad=0.448 as=0.448 pd=3.67 ps=3.67 ; enable, three times the leg
* trim 3 on tap 3
XLpd3 pad pdg3 pdx3 vss sky130_fd_pr__nfet_01v8 W=0.53 L=0.15 nf=1 ad=0.154 as=0.154 pd=1.64 ps=1.64 ; 3% step at typical
XEpd3 pdx3 pdc3 vss vss sky130_fd_pr__nfet_01v8 W=1.59 L=0.15 nf=1 ad=0.461 as=0.461 pd=3.76 ps=3.76 ; enable, three times the leg
* trim 4 on tap 4
XLpd4 pad pdg4 pdx4 vss sky130_fd_pr__nfet_01v8 W=0.545 L=0.15 nf=1 ad=0.158 as=0.158 pd=1.67 ps=1.67 ; 3% step at typical
XEpd4 pdx4 pdc4 vss vss sky130_fd_pr__nfet_01v8 W=1.64 L=0.15 nf=1 ad=0.476 as=0.476 pd=3.86 ps=3.86 ; enable, three times the leg
* trim 5 on tap 5
XLpd5 pad pdg5 pdx5 vss sky130_fd_pr__nfet_01v8 W=0.56 L=0.15 nf=1 ad=0.162 as=0.162 pd=1.7 ps=1.7 ; 3% step at typical
XEpd5 pdx5 pdc5 vss vss sky130_fd_pr__nfet_01v8 W=1.685 L=0.15 nf=1 ad=0.489 as=0.489 pd=3.95 ps=3.95 ; enable, three times the leg
* trim 6 on tap 0
XLpd6 pad pdg0 pdx6 vss sky130_fd_pr__nfet_01v8 W=0.58 L=0.15 nf=1 ad=0.168 as=0.168 pd=1.74 ps=1.74 ; 3% step at typical
XEpd6 pdx6 pdc6 vss vss sky130_fd_pr__nfet_01v8 W=1.735 L=0.15 nf=1 ad=0.503 as=0.503 pd=4.05 ps=4.05 ; enable, three times the leg
* trim 7 on tap 1
XLpd7 pad pdg1 pdx7 vss sky130_fd_pr__nfet_01v8 W=0.595 L=0.15 nf=1 ad=0.173 as=0.173 pd=1.77 ps=1.77 ; 3% step at typical
XEpd7 pdx7 pdc7 vss vss sky130_fd_pr__nfet_01v8 W=1.785 L=0.15 nf=1 ad=0.518 as=0.518 pd=4.15 ps=4.15 ; enable, three times the leg
* trim 8 on tap 2
XLpd8 pad pdg2 pdx8 vss sky130_fd_pr__nfet_01v8 W=0.615 L=0.15 nf=1 ad=0.178 as=0.178 pd=1.81 ps=1.81 ; 3% step at typical
XEpd8 pdx8 pdc8 vss vss sky130_fd_pr__nfet_01v8 W=1.84 L=0.15 nf=1 ad=0.534 as=0.534 pd=4.26 ps=4.26 ; enable, three times the leg
* trim 9 on tap 3
XLpd9 pad pdg3 pdx9 vss sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84 ; 3% step at typical
XEpd9 pdx9 pdc9 vss vss sky130_fd_pr__nfet_01v8 W=1.895 L=0.15 nf=1 ad=0.55 as=0.55 pd=4.37 ps=4.37 ; enable, three times the leg
* trim 10 on tap 4
XLpd10 pad pdg4 pdx10 vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; 3% step at typical
XEpd10 pdx10 pdc10 vss vss sky130_fd_pr__nfet_01v8 W=1.95 L=0.15 nf=1 ad=0.566 as=0.566 pd=4.48 ps=4.48 ; enable, three times the leg
* trim 11 on tap 5
XLpd11 pad pdg5 pdx11 vss sky130_fd_pr__nfet_01v8 W=0.67 L=0.15 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92 ; 3% step at typical
XEpd11 pdx11 pdc11 vss vss sky130_fd_pr__nfet_01v8 W=2.005 L=0.15 nf=2 ad=0.291 as=0.581 pd=2.58 ps=5.17 ; enable, three times the leg
* trim 12 on tap 0
XLpd12 pad pdg0 pdx12 vss sky130_fd_pr__nfet_01v8 W=0.69 L=0.15 nf=1 ad=0.2 as=0.2 pd=1.96 ps=1.96 ; 3% step at typical
XEpd12 pdx12 pdc12 vss vss sky130_fd_pr__nfet_01v8 W=2.065 L=0.15 nf=2 ad=0.299 as=0.599 pd=2.65 ps=5.29 ; enable, three times the leg
* trim 13 on tap 1
XLpd13 pad pdg1 pdx13 vss sky130_fd_pr__nfet_01v8 W=0.71 L=0.15 nf=1 ad=0.206 as=0.206 pd=2 ps=2 ; 3% step at typical
XEpd13 pdx13 pdc13 vss vss sky130_fd_pr__nfet_01v8 W=2.13 L=0.15 nf=2 ad=0.309 as=0.618 pd=2.71 ps=5.42 ; enable, three times the leg
* trim 14 on tap 2
XLpd14 pad pdg2 pdx14 vss sky130_fd_pr__nfet_01v8 W=0.73 L=0.15 nf=1 ad=0.212 as=0.212 pd=2.04 ps=2.04 ; 3% step at typical
XEpd14 pdx14 pdc14 vss vss sky130_fd_pr__nfet_01v8 W=2.19 L=0.15 nf=2 ad=0.318 as=0.635 pd=2.77 ps=5.54 ; enable, three times the leg
* trim 15 on tap 3
XLpd15 pad pdg3 pdx15 vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08 ; 3% step at typical
XEpd15 pdx15 pdc15 vss vss sky130_fd_pr__nfet_01v8 W=2.255 L=0.15 nf=2 ad=0.327 as=0.654 pd=2.83 ps=5.67 ; enable, three times the leg
* trim 16 on tap 4
XLpd16 pad pdg4 pdx16 vss sky130_fd_pr__nfet_01v8 W=0.775 L=0.15 nf=1 ad=0.225 as=0.225 pd=2.13 ps=2.13 ; 3% step at typical
XEpd16 pdx16 pdc16 vss vss sky130_fd_pr__nfet_01v8 W=2.32 L=0.15 nf=2 ad=0.336 as=0.673 pd=2.9 ps=5.8 ; enable, three times the leg
* trim 17 on tap 5
XLpd17 pad pdg5 pdx17 vss sky130_fd_pr__nfet_01v8 W=0.795 L=0.15 nf=1 ad=0.231 as=0.231 pd=2.17 ps=2.17 ; 3% step at typical
XEpd17 pdx17 pdc17 vss vss sky130_fd_pr__nfet_01v8 W=2.39 L=0.15 nf=2 ad=0.347 as=0.693 pd=2.97 ps=5.94 ; enable, three times the leg
* trim 18 on tap 0
XLpd18 pad pdg0 pdx18 vss sky130_fd_pr__nfet_01v8 W=0.82 L=0.15 nf=1 ad=0.238 as=0.238 pd=2.22 ps=2.22 ; 3% step at typical
XEpd18 pdx18 pdc18 vss vss sky130_fd_pr__nfet_01v8 W=2.46 L=0.15 nf=2 ad=0.357 as=0.713 pd=3.04 ps=6.08 ; enable, three times the leg
* trim 19 on tap 1
XLpd19 pad pdg1 pdx19 vss sky130_fd_pr__nfet_01v8 W=0.845 L=0.15 nf=1 ad=0.245 as=0.245 pd=2.27 ps=2.27 ; 3% step at typical
XEpd19 pdx19 pdc19 vss vss sky130_fd_pr__nfet_01v8 W=2.535 L=0.15 nf=2 ad=0.368 as=0.735 pd=3.12 ps=6.23 ; enable, three times the leg
* trim 20 on tap 2
XLpd20 pad pdg2 pdx20 vss sky130_fd_pr__nfet_01v8 W=0.87 L=0.15 nf=1 ad=0.252 as=0.252 pd=2.32 ps=2.32 ; 3% step at typical
XEpd20 pdx20 pdc20 vss vss sky130_fd_pr__nfet_01v8 W=2.61 L=0.15 nf=2 ad=0.378 as=0.757 pd=3.19 ps=6.38 ; enable, three times the leg
* trim 21 on tap 3
XLpd21 pad pdg3 pdx21 vss sky130_fd_pr__nfet_01v8 W=0.895 L=0.15 nf=1 ad=0.26 as=0.26 pd=2.37 ps=2.37 ; 3% step at typical
XEpd21 pdx21 pdc21 vss vss sky130_fd_pr__nfet_01v8 W=2.685 L=0.15 nf=2 ad=0.389 as=0.779 pd=3.27 ps=6.53 ; enable, three times the leg
* trim 22 on tap 4
XLpd22 pad pdg4 pdx22 vss sky130_fd_pr__nfet_01v8 W=0.92 L=0.15 nf=1 ad=0.267 as=0.267 pd=2.42 ps=2.42 ; 3% step at typical
XEpd22 pdx22 pdc22 vss vss sky130_fd_pr__nfet_01v8 W=2.765 L=0.15 nf=2 ad=0.401 as=0.802 pd=3.35 ps=6.69 ; enable, three times the leg
* trim 23 on tap 5
XLpd23 pad pdg5 pdx23 vss sky130_fd_pr__nfet_01v8 W=0.95 L=0.15 nf=1 ad=0.276 as=0.276 pd=2.48 ps=2.48 ; 3% step at typical
XEpd23 pdx23 pdc23 vss vss sky130_fd_pr__nfet_01v8 W=2.845 L=0.15 nf=2 ad=0.413 as=0.825 pd=3.43 ps=6.85 ; enable, three times the leg
* trim 24 on tap 0
XLpd24 pad pdg0 pdx24 vss sky130_fd_pr__nfet_01v8 W=0.975 L=0.15 nf=1 ad=0.283 as=0.283 pd=2.53 ps=2.53 ; 3% step at typical
XEpd24 pdx24 pdc24 vss vss sky130_fd_pr__nfet_01v8 W=2.93 L=0.15 nf=2 ad=0.425 as=0.85 pd=3.51 ps=7.02 ; enable, three times the leg
* trim 25 on tap 1
XLpd25 pad pdg1 pdx25 vss sky130_fd_pr__nfet_01v8 W=1.005 L=0.15 nf=1 ad=0.291 as=0.291 pd=2.59 ps=2.59 ; 3% step at typical
XEpd25 pdx25 pdc25 vss vss sky130_fd_pr__nfet_01v8 W=3.015 L=0.15 nf=2 ad=0.437 as=0.874 pd=3.6 ps=7.19 ; enable, three times the leg
* trim 26 on tap 2
XLpd26 pad pdg2 pdx26 vss sky130_fd_pr__nfet_01v8 W=1.035 L=0.15 nf=1 ad=0.3 as=0.3 pd=2.65 ps=2.65 ; 3% step at typical
XEpd26 pdx26 pdc26 vss vss sky130_fd_pr__nfet_01v8 W=3.105 L=0.15 nf=2 ad=0.45 as=0.9 pd=3.69 ps=7.37 ; enable, three times the leg
* trim 27 on tap 3
XLpd27 pad pdg3 pdx27 vss sky130_fd_pr__nfet_01v8 W=1.065 L=0.15 nf=1 ad=0.309 as=0.309 pd=2.71 ps=2.71 ; 3% step at typical
XEpd27 pdx27 pdc27 vss vss sky130_fd_pr__nfet_01v8 W=3.195 L=0.15 nf=2 ad=0.463 as=0.927 pd=3.78 ps=7.55 ; enable, three times the leg
* trim 28 on tap 4
XLpd28 pad pdg4 pdx28 vss sky130_fd_pr__nfet_01v8 W=1.095 L=0.15 nf=1 ad=0.318 as=0.318 pd=2.77 ps=2.77 ; 3% step at typical
XEpd28 pdx28 pdc28 vss vss sky130_fd_pr__nfet_01v8 W=3.29 L=0.15 nf=2 ad=0.477 as=0.954 pd=3.87 ps=7.74 ; enable, three times the leg
* trim 29 on tap 5
XLpd29 pad pdg5 pdx29 vss sky130_fd_pr__nfet_01v8 W=1.13 L=0.15 nf=1 ad=0.328 as=0.328 pd=2.84 ps=2.84 ; 3% step at typical
XEpd29 pdx29 pdc29 vss vss sky130_fd_pr__nfet_01v8 W=3.39 L=0.15 nf=2 ad=0.492 as=0.983 pd=3.97 ps=7.94 ; enable, three times the leg
* trim 30 on tap 0
XLpd30 pad pdg0 pdx30 vss sky130_fd_pr__nfet_01v8 W=1.165 L=0.15 nf=1 ad=0.338 as=0.338 pd=2.91 ps=2.91 ; 3% step at typical
XEpd30 pdx30 pdc30 vss vss sky130_fd_pr__nfet_01v8 W=3.49 L=0.15 nf=2 ad=0.506 as=1.01 pd=4.07 ps=8.14 ; enable, three times the leg
* trim 31 on tap 1
XLpd31 pad pdg1 pdx31 vss sky130_fd_pr__nfet_01v8 W=1.195 L=0.15 nf=1 ad=0.347 as=0.347 pd=2.97 ps=2.97 ; 3% step at typical
XEpd31 pdx31 pdc31 vss vss sky130_fd_pr__nfet_01v8 W=3.59 L=0.15 nf=2 ad=0.521 as=1.04 pd=4.17 ps=8.34 ; enable, three times the leg
* trim 32 on tap 2
XLpd32 pad pdg2 pdx32 vss sky130_fd_pr__nfet_01v8 W=1.23 L=0.15 nf=1 ad=0.357 as=0.357 pd=3.04 ps=3.04 ; 3% step at typical
XEpd32 pdx32 pdc32 vss vss sky130_fd_pr__nfet_01v8 W=3.695 L=0.15 nf=2 ad=0.536 as=1.07 pd=4.28 ps=8.55 ; enable, three times the leg
* trim 33 on tap 3
XLpd33 pad pdg3 pdx33 vss sky130_fd_pr__nfet_01v8 W=1.27 L=0.15 nf=1 ad=0.368 as=0.368 pd=3.12 ps=3.12 ; 3% step at typical
XEpd33 pdx33 pdc33 vss vss sky130_fd_pr__nfet_01v8 W=3.805 L=0.15 nf=2 ad=0.552 as=1.1 pd=4.38 ps=8.77 ; enable, three times the leg
* trim 34 on tap 4
XLpd34 pad pdg4 pdx34 vss sky130_fd_pr__nfet_01v8 W=1.305 L=0.15 nf=1 ad=0.378 as=0.378 pd=3.19 ps=3.19 ; 3% step at typical
XEpd34 pdx34 pdc34 vss vss sky130_fd_pr__nfet_01v8 W=3.92 L=0.15 nf=2 ad=0.568 as=1.14 pd=4.5 ps=9 ; enable, three times the leg
* trim 35 on tap 5
XLpd35 pad pdg5 pdx35 vss sky130_fd_pr__nfet_01v8 W=1.345 L=0.15 nf=1 ad=0.39 as=0.39 pd=3.27 ps=3.27 ; 3% step at typical
XEpd35 pdx35 pdc35 vss vss sky130_fd_pr__nfet_01v8 W=4.035 L=0.15 nf=3 ad=0.78 as=0.78 pd=6.54 ps=6.54 ; enable, three times the leg
* trim 36 on tap 0
XLpd36 pad pdg0 pdx36 vss sky130_fd_pr__nfet_01v8 W=1.385 L=0.15 nf=1 ad=0.402 as=0.402 pd=3.35 ps=3.35 ; 3% step at typical
XEpd36 pdx36 pdc36 vss vss sky130_fd_pr__nfet_01v8 W=4.15 L=0.15 nf=3 ad=0.802 as=0.802 pd=6.69 ps=6.69 ; enable, three times the leg
* trim 37 on tap 1
XLpd37 pad pdg1 pdx37 vss sky130_fd_pr__nfet_01v8 W=1.425 L=0.15 nf=1 ad=0.413 as=0.413 pd=3.43 ps=3.43 ; 3% step at typical
XEpd37 pdx37 pdc37 vss vss sky130_fd_pr__nfet_01v8 W=4.275 L=0.15 nf=3 ad=0.827 as=0.827 pd=6.86 ps=6.86 ; enable, three times the leg
* trim 38 on tap 2
XLpd38 pad pdg2 pdx38 vss sky130_fd_pr__nfet_01v8 W=1.465 L=0.15 nf=1 ad=0.425 as=0.425 pd=3.51 ps=3.51 ; 3% step at typical
XEpd38 pdx38 pdc38 vss vss sky130_fd_pr__nfet_01v8 W=4.4 L=0.15 nf=3 ad=0.851 as=0.851 pd=7.03 ps=7.03 ; enable, three times the leg
* trim 39 on tap 3
XLpd39 pad pdg3 pdx39 vss sky130_fd_pr__nfet_01v8 W=1.51 L=0.15 nf=1 ad=0.438 as=0.438 pd=3.6 ps=3.6 ; 3% step at typical
XEpd39 pdx39 pdc39 vss vss sky130_fd_pr__nfet_01v8 W=4.53 L=0.15 nf=3 ad=0.876 as=0.876 pd=7.2 ps=7.2 ; enable, three times the leg
* trim 40 on tap 4
XLpd40 pad pdg4 pdx40 vss sky130_fd_pr__nfet_01v8 W=1.555 L=0.15 nf=1 ad=0.451 as=0.451 pd=3.69 ps=3.69 ; 3% step at typical
XEpd40 pdx40 pdc40 vss vss sky130_fd_pr__nfet_01v8 W=4.665 L=0.15 nf=3 ad=0.902 as=0.902 pd=7.38 ps=7.38 ; enable, three times the leg
* trim 41 on tap 5
XLpd41 pad pdg5 pdx41 vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 3% step at typical
XEpd41 pdx41 pdc41 vss vss sky130_fd_pr__nfet_01v8 W=4.8 L=0.15 nf=3 ad=0.928 as=0.928 pd=7.56 ps=7.56 ; enable, three times the leg
* trim 42 on tap 0
XLpd42 pad pdg0 pdx42 vss sky130_fd_pr__nfet_01v8 W=1.65 L=0.15 nf=1 ad=0.478 as=0.478 pd=3.88 ps=3.88 ; 3% step at typical
XEpd42 pdx42 pdc42 vss vss sky130_fd_pr__nfet_01v8 W=4.945 L=0.15 nf=3 ad=0.956 as=0.956 pd=7.75 ps=7.75 ; enable, three times the leg
* trim 43 on tap 1
XLpd43 pad pdg1 pdx43 vss sky130_fd_pr__nfet_01v8 W=1.695 L=0.15 nf=1 ad=0.492 as=0.492 pd=3.97 ps=3.97 ; 3% step at typical
XEpd43 pdx43 pdc43 vss vss sky130_fd_pr__nfet_01v8 W=5.09 L=0.15 nf=3 ad=0.984 as=0.984 pd=7.95 ps=7.95 ; enable, three times the leg
* trim 44 on tap 2
XLpd44 pad pdg2 pdx44 vss sky130_fd_pr__nfet_01v8 W=1.745 L=0.15 nf=1 ad=0.506 as=0.506 pd=4.07 ps=4.07 ; 3% step at typical
XEpd44 pdx44 pdc44 vss vss sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=3 ad=1.01 as=1.01 pd=8.15 ps=8.15 ; enable, three times the leg
* trim 45 on tap 3
XLpd45 pad pdg3 pdx45 vss sky130_fd_pr__nfet_01v8 W=1.8 L=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; 3% step at typical
XEpd45 pdx45 pdc45 vss vss sky130_fd_pr__nfet_01v8 W=5.395 L=0.15 nf=3 ad=1.04 as=1.04 pd=8.35 ps=8.35 ; enable, three times the leg
* trim 46 on tap 4
XLpd46 pad pdg4 pdx46 vss sky130_fd_pr__nfet_01v8 W=1.85 L=0.15 nf=1 ad=0.536 as=0.536 pd=4.28 ps=4.28 ; 3% step at typical
XEpd46 pdx46 pdc46 vss vss sky130_fd_pr__nfet_01v8 W=5.555 L=0.15 nf=3 ad=1.07 as=1.07 pd=8.57 ps=8.57 ; enable, three times the leg
* trim 47 on tap 5
XLpd47 pad pdg5 pdx47 vss sky130_fd_pr__nfet_01v8 W=1.905 L=0.15 nf=1 ad=0.552 as=0.552 pd=4.39 ps=4.39 ; 3% step at typical
XEpd47 pdx47 pdc47 vss vss sky130_fd_pr__nfet_01v8 W=5.715 L=0.15 nf=3 ad=1.1 as=1.1 pd=8.78 ps=8.78 ; enable, three times the leg

.ends
