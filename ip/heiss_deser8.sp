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

.subckt heiss_deser8_latchr d en enb rst q vdd vss
* input tristate
XMP1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, rise matches fall
XMP2 x enb p1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, rise matches fall
XMN2 x en n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN1 n1 d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* output nor, low while rst is high
XMP3 p3 rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the inverter pull-up
XMP6 q x p3 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the inverter pull-up
XMN3 q x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the phase buffer
XMN6 q rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static reset
* keeper
XMP4 p2 q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
XMP5 x en p2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
XMN5 x enb n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
XMN4 n2 q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
.ends

.subckt heiss_deser8 dr df clk clkb rst q0 q1 q2 q3 q4 q5 q6 q7 rclk vdd vss
* local strobe
XMPckl ckl clkb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ six latches, keeps the strobe input near 4 fF
XMNckl ckl clkb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ six latches, keeps the strobe input near 4 fF
XMPckbl ckbl clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ six latches, keeps the strobe input near 4 fF
XMNckbl ckbl clk vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ six latches, keeps the strobe input near 4 fF

* divide by 4, a two-stage Johnson counter on clk rising
* rst holds a and bb low, so pa first rises on the second clk rising edge after
* release and q0 of the first word is dr of the first edge.
XMA pbb ckbl ckl ma vdd vss heiss_deser8_latch
XSA ma ckl ckbl rst a vdd vss heiss_deser8_latchr
XMB pab ckbl ckl mb vdd vss heiss_deser8_latch
XSB mb ckl ckbl rst bb vdd vss heiss_deser8_latchr

* phase buffers
XMPpab pab a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight latches and the rclk buffer
XMNpab pab a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight latches and the rclk buffer
XMPpa pa pab vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight latches
XMNpa pa pab vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight latches
XMPpb pb bb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight latches
XMNpb pb bb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight latches
XMPpbb pbb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight latches
XMNpbb pbb pb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight latches
Cpa pa vss 3f $ wire estimate
Cpab pab vss 3f $ wire estimate
Cpb pb vss 3f $ wire estimate
Cpbb pbb vss 3f $ wire estimate

* word clock
XMPrclk rclk pab vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF load, 10-90 edge near 130 ps
XMNrclk rclk pab vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF load, 10-90 edge near 130 ps

* retime dr on clk falling
XRM dr ckl ckbl rm vdd vss heiss_deser8_latch
XRS rm ckbl ckl drr vdd vss heiss_deser8_latch
Cdrr drr vss 2f $ wire estimate

* buffer df
XMPdfi dfi df vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, sets the df input near 1.5 fF
XMNdfi dfi df vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the df input near 1.5 fF
XMPdfb dfb dfi vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four latches
XMNdfb dfb dfi vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four latches
Cdfb dfb vss 2f $ wire estimate

* bits 0 and 1, flop on pa rising, then held while pb is low
XR0M drr pab pa r0m vdd vss heiss_deser8_latch
XR0S r0m pa pab r0s vdd vss heiss_deser8_latch
XR0X r0s pb pbb q0 vdd vss heiss_deser8_latch
XF0M dfb pab pa f0m vdd vss heiss_deser8_latch
XF0S f0m pa pab f0s vdd vss heiss_deser8_latch
XF0X f0s pb pbb q1 vdd vss heiss_deser8_latch

* bits 2 and 3, flop on pb rising
XR1M drr pbb pb r1m vdd vss heiss_deser8_latch
XR1S r1m pb pbb q2 vdd vss heiss_deser8_latch
XF1M dfb pbb pb f1m vdd vss heiss_deser8_latch
XF1S f1m pb pbb q3 vdd vss heiss_deser8_latch

* bits 4 and 5, flop on pa falling
XR2M drr pa pab r2m vdd vss heiss_deser8_latch
XR2S r2m pab pa q4 vdd vss heiss_deser8_latch
XF2M dfb pa pab f2m vdd vss heiss_deser8_latch
XF2S f2m pab pa q5 vdd vss heiss_deser8_latch

* bits 6 and 7, latch closing on pb falling
* q6 and q7 follow the data while pb is high. They settle about 1.3 ns before
* rclk rises, so no flop is spent on them.
XR3 drr pb pbb q6 vdd vss heiss_deser8_latch
XF3 dfb pb pbb q7 vdd vss heiss_deser8_latch
.ends
