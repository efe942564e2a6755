* HEISS channel

.subckt heiss_channel near far
* SoC package, 0.6 nH and 0.4 pF as a pi section (15.5 ps, 39 ohm)
Csoc1 near 0 0.2p
Lsoc near soc_ball 0.6n
Csoc2 soc_ball 0 0.2p

* 60 mm trace, 50 ohm and 6.7 ps/mm at 1 GHz, 12 sections of 5 mm
* The ladder holds the skin and dielectric branches with 30% of the outer L and C,
* and the T line carries the other 70% as pure delay, so each section stays near
* 18 ps at 1 GHz. The branches give about ten times the loss of 60 mm of FR-4, to
* reach 5 dB at 1 GHz, so the line is dispersive (4.4 ps/mm at the outer L and C).
Xhead soc_ball heiss_channel_shunt k=0.5
X1 soc_ball t1 heiss_channel_section
X2 t1 t2 heiss_channel_section
X3 t2 t3 heiss_channel_section
X4 t3 t4 heiss_channel_section
X5 t4 t5 heiss_channel_section
X6 t5 t6 heiss_channel_section
X7 t6 t7 heiss_channel_section
X8 t7 t8 heiss_channel_section
X9 t8 t9 heiss_channel_section
X10 t9 t10 heiss_channel_section
X11 t10 t11 heiss_channel_section
X12 t11 t12 heiss_channel_section k=0.5

* trace delay, 70% of 60 mm at the outer 4.4 ps/mm
* rel=10 stops the line from cutting the time step at every edge that it carries
T1 t12 0 dram_ball 0 Z0=50 TD=185p rel=10

* DRAM package, 0.8 nH and 0.3 pF as a pi section (15.5 ps, 52 ohm)
Cdram1 dram_ball 0 0.15p
Ldram dram_ball far 0.8n
Cdram2 far 0 0.15p
.ends

.subckt heiss_channel_section a b k=1
* outer inductance, 30% of 236 nH/m over 5 mm
L1 a s1 0.354n
* 25 ohm/m of DC resistance
R1 s1 s2 0.125

* skin effect, R rising as sqrt(f) to 668 ohm/m at 1 GHz
* corners 60 MHz, 400 MHz, 2.5 GHz and 16 GHz
R2 s2 s3 1.42
L2 s2 s3 3.76n
R3 s3 s4 1.08
L3 s3 s4 0.429n
R4 s4 s5 4.08
L4 s4 s5 0.26n
R5 s5 b 20
L5 s5 b 0.199n

Xshunt b heiss_channel_shunt k={k}
.ends

.subckt heiss_channel_shunt a k=1
* outer capacitance, 30% of 81.9 pF/m over 5 mm
C1 a 0 {k*0.123p}

* dielectric loss, G rising as f to 0.144 S/m at 1 GHz
* corners 100 MHz, 800 MHz and 6 GHz
R2 a d1 {6080/k}
C2 d1 0 {k*0.262p}
R3 a d2 {2300/k}
C3 d2 0 {k*0.0866p}
R4 a d3 {115/k}
C4 d3 0 {k*0.23p}
.ends
