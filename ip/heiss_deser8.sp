* 1:8 deserialiser on the read strobe

.subckt heiss_deser8_latch d en enb q vdd vss
* input tristate
XMP1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, rise matches fall
XMP2 x enb p1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, rise matches fall
XMN2 x en n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 GHz at most
XMN1 n1 d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 GHz at most
* output inverter
XMP3 q x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 5 fF plus the next stages
XMN3 q x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 5 fF plus the next stages
* keeper
XMP4 p2 q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
XMP5 x en p2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
XMN5 x enb n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
XMN4 n2 q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
.ends

* Latch with preset. q is forced high while sb is low and low while r is high.
.subckt heiss_deser8_latchp d en enb sb r q vdd vss
* input tristate
XMP1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, rise matches fall
XMP2 x enb p1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, rise matches fall
XMN2 x en n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN1 n1 d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* output gate, q = not((x or r) and sb)
XMP3 p3 r vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the inverter pull-up
XMP6 q x p3 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the inverter pull-up
XMP7 q sb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static preset
XMN7 q sb n3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with the pull-down, twice the inverter
XMN3 n3 x vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with sb, twice the inverter
XMN6 n3 r vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static preset
* keeper
XMP4 p2 q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
XMP5 x en p2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
XMN5 x enb n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
XMN4 n2 q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
.ends

* Two-input selector, y = a while s is low and b while s is high
* Static transmission gates add only some 20 ps, where a gate would add 0.2 ns at the
* slow corner to the df path, which has the least set-up.
.subckt heiss_deser8_select a b s sb y vdd vss
XMNa y sb a vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ near 2 kohm with the PMOS into four latches
XMPa y s a vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ near 2 kohm with the NMOS into four latches
XMNb y s b vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ near 2 kohm with the PMOS into four latches
XMPb y sb b vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ near 2 kohm with the NMOS into four latches
.ends

* Set wp to k in binary (0 to 4), where strobe edge n, counted from the first toggling
* edge, samples bit n - 4 + k. wp0 puts a df bit first for odd k, and wp1 and wp2 preset
* the counter. A word then reaches rclk on the clk falling edge after its last pair is
* taken, so rclk rises for the words of a 16-bit burst on edges 13 - 2 floor(k/2) and
* 21 - 2 floor(k/2), and edge 21 is the last of the one-cycle postamble. rclk first
* rises on edge 5 - 2 floor(k/2) with preamble samples, so the burst's words come on the
* second and third rclk rising edges after rst falls.
.subckt heiss_deser8 dr df clk clkb rst wp0 wp1 wp2 q0 q1 q2 q3 q4 q5 q6 q7 rclk vdd vss
* local strobe
XMPckl ckl clkb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four latches and a delay chain, strobe input near 4 fF
XMNckl ckl clkb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four latches and a delay chain, strobe input near 4 fF
XMPckbl ckbl clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four latches and a delay chain, strobe input near 4 fF
XMNckbl ckbl clk vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four latches and a delay chain, strobe input near 4 fF
Cckl ckl vss 2f $ wire estimate
Cckbl ckbl vss 2f $ wire estimate

* delayed strobe for the input latches
* The sampler outputs change 0.2 to 0.5 ns after their strobe edge, so the latches that
* take them close about 0.2 ns after the next edge to keep set-up at a slow sampler.
XMPd1 d1 ckl vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay
XMNd1 d1 ckl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay
XMPd2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay
XMNd2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay
XMPd3 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay
XMNd3 d3 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay
XMPckd ckd d3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ five latches
XMNckd ckd d3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five latches
XMPe1 e1 ckbl vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay
XMNe1 e1 ckbl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay
XMPe2 e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay
XMNe2 e2 e1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay
XMPe3 e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay
XMNe3 e3 e2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay
XMPckdb ckdb e3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ five latches
XMNckdb ckdb e3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five latches
Cckd ckd vss 2f $ wire estimate
Cckdb ckdb vss 2f $ wire estimate

* word phase controls, static while rst is low
XMPrstb rstb rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMNrstb rstb rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMPwp1b wp1b wp1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMNwp1b wp1b wp1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMPwp2b wp2b wp2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMNwp2b wp2b wp2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* hold wp0 from the reset, since it steers data through the whole burst
XW0 wp0 rst rstb odd vdd vss heiss_deser8_latch
XMPoddb oddb odd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMNoddb oddb odd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* counter preset, a = not wp2 and bb = wp1 xnor wp2
XMPx1 px1 wp1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMPx2 px1 wp2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMPx3 differ wp1b px1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMPx4 differ wp2b px1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMNx1 differ wp1 nx1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMNx2 nx1 wp2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMNx3 differ wp1b nx2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMNx4 nx2 wp2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMPsame same differ vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMNsame same differ vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
* ra = rst and wp2, sba = not (rst and wp2b)
XMPra1 pra rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMPra2 ra wp2b pra vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMNra1 ra rstb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMNra2 ra wp2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMPsa1 sba rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMPsa2 sba wp2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMNsa1 sba rst nsa vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMNsa2 nsa wp2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
* rb = rst and differ, sbb = not (rst and same)
XMPrb1 prb rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMPrb2 rb same prb vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMNrb1 rb rstb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMNrb2 rb same vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMPsb1 sbb rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMPsb2 sbb same vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static
XMNsb1 sbb rst nsb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMNsb2 nsb same vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* divide by 4, a two-stage Johnson counter on clk rising
* rst must fall while clk is low and static, so the masters already follow the preset.
XMA pbb ckbl ckl ma vdd vss heiss_deser8_latch
XSA ma ckl ckbl sba ra a vdd vss heiss_deser8_latchp
XMB pab ckbl ckl mb vdd vss heiss_deser8_latch
XSB mb ckl ckbl sbb rb bb vdd vss heiss_deser8_latchp

* phase buffers
XMPpab pab a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight latches and the counter
XMNpab pab a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight latches and the counter
XMPpa pa pab vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight latches
XMNpa pa pab vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight latches
XMPpb pb bb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight latches
XMNpb pb bb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight latches
XMPpbb pbb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight latches and the counter
XMNpbb pbb pb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight latches and the counter
Cpa pa vss 3f $ wire estimate
Cpab pab vss 3f $ wire estimate
Cpb pb vss 3f $ wire estimate
Cpbb pbb vss 3f $ wire estimate

* word clock
* rclk is taken from the master of a, which rises on the clk falling edge after pb
* falls, half a clock before pa. The last word of a burst then needs no edge past the
* postamble.
XMPrn rn ma vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the counter
XMNrn rn ma vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the counter
XMPrclk rclk rn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF load, 10-90 edge near 130 ps
XMNrclk rclk rn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF load, 10-90 edge near 130 ps

* retime dr on clk falling
XRM dr ckd ckdb rm vdd vss heiss_deser8_latch
XRS rm ckdb ckd drr vdd vss heiss_deser8_latch

* delay df by three latches to clk falling, for words that begin on a df bit
XDL df ckdb ckd dl vdd vss heiss_deser8_latch
XDM dl ckd ckdb dm vdd vss heiss_deser8_latch
XDS dm ckdb ckd dfd vdd vss heiss_deser8_latch

* pair order, drr then df for even k, dfd then drr for odd k
XPE drr dfd odd oddb pe vdd vss heiss_deser8_select
XPO df drr odd oddb po vdd vss heiss_deser8_select
Cpe pe vss 3f $ wire estimate
Cpo po vss 3f $ wire estimate

* bits 0 and 1, flop on pa rising, then held while pb is low
XR0M pe pab pa r0m vdd vss heiss_deser8_latch
XR0S r0m pa pab r0s vdd vss heiss_deser8_latch
XR0X r0s pb pbb q0 vdd vss heiss_deser8_latch
XF0M po pab pa f0m vdd vss heiss_deser8_latch
XF0S f0m pa pab f0s vdd vss heiss_deser8_latch
XF0X f0s pb pbb q1 vdd vss heiss_deser8_latch

* bits 2 and 3, flop on pb rising
XR1M pe pbb pb r1m vdd vss heiss_deser8_latch
XR1S r1m pb pbb q2 vdd vss heiss_deser8_latch
XF1M po pbb pb f1m vdd vss heiss_deser8_latch
XF1S f1m pb pbb q3 vdd vss heiss_deser8_latch

* bits 4 and 5, flop on pa falling
XR2M pe pa pab r2m vdd vss heiss_deser8_latch
XR2S r2m pab pa q4 vdd vss heiss_deser8_latch
XF2M po pa pab f2m vdd vss heiss_deser8_latch
XF2S f2m pab pa q5 vdd vss heiss_deser8_latch

* bits 6 and 7, latch closing on pb falling
* q6 and q7 follow the pair while pb is high. They settle about 0.5 ns before rclk
* rises, so no flop is spent on them.
XR3 pe pb pbb q6 vdd vss heiss_deser8_latch
XF3 po pb pbb q7 vdd vss heiss_deser8_latch
.ends
