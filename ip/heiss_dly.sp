* Strobe delay line

.subckt heiss_dly_stage a y vdd vss
* 2 um sets about 11 ps a cell at tt with a 2.1 um MIM half on each side
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* P-heavy ratio evens the rise and fall delay of a fully loaded line
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

.subckt heiss_dly_cell odd even en vss
* Place each half on a node of opposite polarity, because an NMOS switch loads a rising node more than a falling one.
* 0.84 um keeps the plate in step with the node without adding much off load
XMSO odd en plo vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2.1 um square gives about 9 fF a half
XCO plo vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
XMSE even en ple vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCE ple vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
.ends

.subckt heiss_dly_aoi a b c y vdd vss
* minimum devices, static during operation
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 y c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 y c p1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt heiss_dly_dec b0 b1 b2 gb0 gb1 gb2 gb3 gb4 gb5 gb6 vdd vss
* gb0 is not above 0
XMN01 gb0 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN02 gb0 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN03 gb0 b0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP01 p01 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP02 p02 b1 p01 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP03 gb0 b0 p02 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* not above 1
XMN11 gb1 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN12 gb1 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP11 p11 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP12 gb1 b1 p11 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* not above 2
X2 b1 b0 b2 gb2 vdd vss heiss_dly_aoi
* not above 3
XMN31 gb3 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP31 gb3 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* not above 4
XMN41 gb4 b2 n41 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN42 n41 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN43 n41 b0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP41 gb4 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP42 p41 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP43 gb4 b0 p41 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* not above 5
XMN51 gb5 b2 n51 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN52 n51 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP51 gb5 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP52 gb5 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* not above 6
XMN61 gb6 b2 n61 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN62 n61 b1 n62 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN63 n62 b0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP61 gb6 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP62 gb6 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP63 gb6 b0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt heiss_dly in c0 c1 c2 c3 c4 c5 out vdd vss
* decode c5..c3 and c2..c0 to thermometer rows and columns
XDH c3 c4 c5 hb0 hb1 hb2 hb3 hb4 hb5 hb6 vdd vss heiss_dly_dec
XDL c0 c1 c2 lb0 lb1 lb2 lb3 lb4 lb5 lb6 vdd vss heiss_dly_dec

* cell k is on when the code exceeds k
XT0 hb0 lb0 vss t0 vdd vss heiss_dly_aoi
XS0 n1 n2 t0 vss heiss_dly_cell
XT1 hb0 lb1 vss t1 vdd vss heiss_dly_aoi
XS1 n3 n4 t1 vss heiss_dly_cell
XT2 hb0 lb2 vss t2 vdd vss heiss_dly_aoi
XS2 n5 n6 t2 vss heiss_dly_cell
XT3 hb0 lb3 vss t3 vdd vss heiss_dly_aoi
XS3 n7 n8 t3 vss heiss_dly_cell
XT4 hb0 lb4 vss t4 vdd vss heiss_dly_aoi
XS4 n9 n10 t4 vss heiss_dly_cell
XT5 hb0 lb5 vss t5 vdd vss heiss_dly_aoi
XS5 n11 n12 t5 vss heiss_dly_cell
XT6 hb0 lb6 vss t6 vdd vss heiss_dly_aoi
XS6 n13 n14 t6 vss heiss_dly_cell
XT7 hb0 vdd vss t7 vdd vss heiss_dly_aoi
XS7 n15 n16 t7 vss heiss_dly_cell
XT8 hb1 lb0 hb0 t8 vdd vss heiss_dly_aoi
XS8 n1 n2 t8 vss heiss_dly_cell
XT9 hb1 lb1 hb0 t9 vdd vss heiss_dly_aoi
XS9 n3 n4 t9 vss heiss_dly_cell
XT10 hb1 lb2 hb0 t10 vdd vss heiss_dly_aoi
XS10 n5 n6 t10 vss heiss_dly_cell
XT11 hb1 lb3 hb0 t11 vdd vss heiss_dly_aoi
XS11 n7 n8 t11 vss heiss_dly_cell
XT12 hb1 lb4 hb0 t12 vdd vss heiss_dly_aoi
XS12 n9 n10 t12 vss heiss_dly_cell
XT13 hb1 lb5 hb0 t13 vdd vss heiss_dly_aoi
XS13 n11 n12 t13 vss heiss_dly_cell
XT14 hb1 lb6 hb0 t14 vdd vss heiss_dly_aoi
XS14 n13 n14 t14 vss heiss_dly_cell
XT15 hb1 vdd hb0 t15 vdd vss heiss_dly_aoi
XS15 n15 n16 t15 vss heiss_dly_cell
XT16 hb2 lb0 hb1 t16 vdd vss heiss_dly_aoi
XS16 n1 n2 t16 vss heiss_dly_cell
XT17 hb2 lb1 hb1 t17 vdd vss heiss_dly_aoi
XS17 n3 n4 t17 vss heiss_dly_cell
XT18 hb2 lb2 hb1 t18 vdd vss heiss_dly_aoi
XS18 n5 n6 t18 vss heiss_dly_cell
XT19 hb2 lb3 hb1 t19 vdd vss heiss_dly_aoi
XS19 n7 n8 t19 vss heiss_dly_cell
XT20 hb2 lb4 hb1 t20 vdd vss heiss_dly_aoi
XS20 n9 n10 t20 vss heiss_dly_cell
XT21 hb2 lb5 hb1 t21 vdd vss heiss_dly_aoi
XS21 n11 n12 t21 vss heiss_dly_cell
XT22 hb2 lb6 hb1 t22 vdd vss heiss_dly_aoi
XS22 n13 n14 t22 vss heiss_dly_cell
XT23 hb2 vdd hb1 t23 vdd vss heiss_dly_aoi
XS23 n15 n16 t23 vss heiss_dly_cell
XT24 hb3 lb0 hb2 t24 vdd vss heiss_dly_aoi
XS24 n1 n2 t24 vss heiss_dly_cell
XT25 hb3 lb1 hb2 t25 vdd vss heiss_dly_aoi
XS25 n3 n4 t25 vss heiss_dly_cell
XT26 hb3 lb2 hb2 t26 vdd vss heiss_dly_aoi
XS26 n5 n6 t26 vss heiss_dly_cell
XT27 hb3 lb3 hb2 t27 vdd vss heiss_dly_aoi
XS27 n7 n8 t27 vss heiss_dly_cell
XT28 hb3 lb4 hb2 t28 vdd vss heiss_dly_aoi
XS28 n9 n10 t28 vss heiss_dly_cell
XT29 hb3 lb5 hb2 t29 vdd vss heiss_dly_aoi
XS29 n11 n12 t29 vss heiss_dly_cell
XT30 hb3 lb6 hb2 t30 vdd vss heiss_dly_aoi
XS30 n13 n14 t30 vss heiss_dly_cell
XT31 hb3 vdd hb2 t31 vdd vss heiss_dly_aoi
XS31 n15 n16 t31 vss heiss_dly_cell
XT32 hb4 lb0 hb3 t32 vdd vss heiss_dly_aoi
XS32 n1 n2 t32 vss heiss_dly_cell
XT33 hb4 lb1 hb3 t33 vdd vss heiss_dly_aoi
XS33 n3 n4 t33 vss heiss_dly_cell
XT34 hb4 lb2 hb3 t34 vdd vss heiss_dly_aoi
XS34 n5 n6 t34 vss heiss_dly_cell
XT35 hb4 lb3 hb3 t35 vdd vss heiss_dly_aoi
XS35 n7 n8 t35 vss heiss_dly_cell
XT36 hb4 lb4 hb3 t36 vdd vss heiss_dly_aoi
XS36 n9 n10 t36 vss heiss_dly_cell
XT37 hb4 lb5 hb3 t37 vdd vss heiss_dly_aoi
XS37 n11 n12 t37 vss heiss_dly_cell
XT38 hb4 lb6 hb3 t38 vdd vss heiss_dly_aoi
XS38 n13 n14 t38 vss heiss_dly_cell
XT39 hb4 vdd hb3 t39 vdd vss heiss_dly_aoi
XS39 n15 n16 t39 vss heiss_dly_cell
XT40 hb5 lb0 hb4 t40 vdd vss heiss_dly_aoi
XS40 n1 n2 t40 vss heiss_dly_cell
XT41 hb5 lb1 hb4 t41 vdd vss heiss_dly_aoi
XS41 n3 n4 t41 vss heiss_dly_cell
XT42 hb5 lb2 hb4 t42 vdd vss heiss_dly_aoi
XS42 n5 n6 t42 vss heiss_dly_cell
XT43 hb5 lb3 hb4 t43 vdd vss heiss_dly_aoi
XS43 n7 n8 t43 vss heiss_dly_cell
XT44 hb5 lb4 hb4 t44 vdd vss heiss_dly_aoi
XS44 n9 n10 t44 vss heiss_dly_cell
XT45 hb5 lb5 hb4 t45 vdd vss heiss_dly_aoi
XS45 n11 n12 t45 vss heiss_dly_cell
XT46 hb5 lb6 hb4 t46 vdd vss heiss_dly_aoi
XS46 n13 n14 t46 vss heiss_dly_cell
XT47 hb5 vdd hb4 t47 vdd vss heiss_dly_aoi
XS47 n15 n16 t47 vss heiss_dly_cell
XT48 hb6 lb0 hb5 t48 vdd vss heiss_dly_aoi
XS48 n1 n2 t48 vss heiss_dly_cell
XT49 hb6 lb1 hb5 t49 vdd vss heiss_dly_aoi
XS49 n3 n4 t49 vss heiss_dly_cell
XT50 hb6 lb2 hb5 t50 vdd vss heiss_dly_aoi
XS50 n5 n6 t50 vss heiss_dly_cell
XT51 hb6 lb3 hb5 t51 vdd vss heiss_dly_aoi
XS51 n7 n8 t51 vss heiss_dly_cell
XT52 hb6 lb4 hb5 t52 vdd vss heiss_dly_aoi
XS52 n9 n10 t52 vss heiss_dly_cell
XT53 hb6 lb5 hb5 t53 vdd vss heiss_dly_aoi
XS53 n11 n12 t53 vss heiss_dly_cell
XT54 hb6 lb6 hb5 t54 vdd vss heiss_dly_aoi
XS54 n13 n14 t54 vss heiss_dly_cell
XT55 hb6 vdd hb5 t55 vdd vss heiss_dly_aoi
XS55 n15 n16 t55 vss heiss_dly_cell
XT56 vdd lb0 hb6 t56 vdd vss heiss_dly_aoi
XS56 n1 n2 t56 vss heiss_dly_cell
XT57 vdd lb1 hb6 t57 vdd vss heiss_dly_aoi
XS57 n3 n4 t57 vss heiss_dly_cell
XT58 vdd lb2 hb6 t58 vdd vss heiss_dly_aoi
XS58 n5 n6 t58 vss heiss_dly_cell
XT59 vdd lb3 hb6 t59 vdd vss heiss_dly_aoi
XS59 n7 n8 t59 vss heiss_dly_cell
XT60 vdd lb4 hb6 t60 vdd vss heiss_dly_aoi
XS60 n9 n10 t60 vss heiss_dly_cell
XT61 vdd lb5 hb6 t61 vdd vss heiss_dly_aoi
XS61 n11 n12 t61 vss heiss_dly_cell
XT62 vdd lb6 hb6 t62 vdd vss heiss_dly_aoi
XS62 n13 n14 t62 vss heiss_dly_cell
* Hold the last cell off as a dummy so that every node carries the same off load.
XS63 n15 n16 vss vss heiss_dly_cell

* input buffer
XMNI n0 in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI n0 in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sixteen loaded stages
XI1 n0 n1 vdd vss heiss_dly_stage
XI2 n1 n2 vdd vss heiss_dly_stage
XI3 n2 n3 vdd vss heiss_dly_stage
XI4 n3 n4 vdd vss heiss_dly_stage
XI5 n4 n5 vdd vss heiss_dly_stage
XI6 n5 n6 vdd vss heiss_dly_stage
XI7 n6 n7 vdd vss heiss_dly_stage
XI8 n7 n8 vdd vss heiss_dly_stage
XI9 n8 n9 vdd vss heiss_dly_stage
XI10 n9 n10 vdd vss heiss_dly_stage
XI11 n10 n11 vdd vss heiss_dly_stage
XI12 n11 n12 vdd vss heiss_dly_stage
XI13 n12 n13 vdd vss heiss_dly_stage
XI14 n13 n14 vdd vss heiss_dly_stage
XI15 n14 n15 vdd vss heiss_dly_stage
XI16 n15 n16 vdd vss heiss_dly_stage

* output buffer
* 1/3 um drives about 10 fF of clock buffer input and balances the buffers' rise and fall
XMNO out n16 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO out n16 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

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
.ends
