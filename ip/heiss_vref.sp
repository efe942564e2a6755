* Vref ladder DAC

.subckt heiss_vref c0 c1 c2 c3 c4 c5 vref vddq vdd vss

* code complements
XIP0 c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives up to 32 switch gates
XIN0 c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives up to 32 switch gates
XIP1 c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives up to 32 switch gates
XIN1 c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives up to 32 switch gates
XIP2 c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives up to 32 switch gates
XIN2 c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives up to 32 switch gates
XIP3 c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives up to 32 switch gates
XIN3 c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives up to 32 switch gates
XIP4 c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives up to 32 switch gates
XIN4 c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives up to 32 switch gates
XIP5 c5b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives up to 32 switch gates
XIN5 c5b c5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives up to 32 switch gates

* ladder top, 86.6 segments
XRT0 t63 rt1 vss sky130_fd_pr__res_high_po_5p73 l=24.2 ; 14.4 segments with one pair of heads
XRT1 rt1 rt2 vss sky130_fd_pr__res_high_po_5p73 l=24.2 ; 14.4 segments with one pair of heads
XRT2 rt2 rt3 vss sky130_fd_pr__res_high_po_5p73 l=24.2 ; 14.4 segments with one pair of heads
XRT3 rt3 rt4 vss sky130_fd_pr__res_high_po_5p73 l=24.2 ; 14.4 segments with one pair of heads
XRT4 rt4 rt5 vss sky130_fd_pr__res_high_po_5p73 l=24.2 ; 14.4 segments with one pair of heads
XRT5 rt5 vddq vss sky130_fd_pr__res_high_po_5p73 l=24.2 ; 14.4 segments with one pair of heads

* ladder bottom, 7.9 segments
XRB vss t0 vss sky130_fd_pr__res_high_po_5p73 l=12.6 ; 7.875 segments with one pair of heads

* tap segments
XRS0 t0 t1 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS1 t1 t2 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS2 t2 t3 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS3 t3 t4 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS4 t4 t5 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS5 t5 t6 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS6 t6 t7 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS7 t7 t8 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS8 t8 t9 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS9 t9 t10 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS10 t10 t11 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS11 t11 t12 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS12 t12 t13 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS13 t13 t14 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS14 t14 t15 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS15 t15 t16 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS16 t16 t17 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS17 t17 t18 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS18 t18 t19 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS19 t19 t20 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS20 t20 t21 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS21 t21 t22 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS22 t22 t23 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS23 t23 t24 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS24 t24 t25 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS25 t25 t26 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS26 t26 t27 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS27 t27 t28 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS28 t28 t29 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS29 t29 t30 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS30 t30 t31 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS31 t31 t32 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS32 t32 t33 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS33 t33 t34 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS34 t34 t35 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS35 t35 t36 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS36 t36 t37 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS37 t37 t38 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS38 t38 t39 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS39 t39 t40 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS40 t40 t41 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS41 t41 t42 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS42 t42 t43 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS43 t43 t44 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS44 t44 t45 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS45 t45 t46 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS46 t46 t47 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS47 t47 t48 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS48 t48 t49 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS49 t49 t50 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS50 t50 t51 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS51 t51 t52 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS52 t52 t53 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS53 t53 t54 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS54 t54 t55 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS55 t55 t56 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS56 t56 t57 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS57 t57 t58 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS58 t58 t59 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS59 t59 t60 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS60 t60 t61 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS61 t61 t62 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included
XRS62 t62 t63 vss sky130_fd_pr__res_high_po_5p73 l=0.5 ; about 100 ohm, heads included

* switch tree level 0
XS0_0 a1_0 c0b t0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_1 a1_0 c0 t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_2 a1_1 c0b t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_3 a1_1 c0 t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_4 a1_2 c0b t4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_5 a1_2 c0 t5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_6 a1_3 c0b t6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_7 a1_3 c0 t7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_8 a1_4 c0b t8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_9 a1_4 c0 t9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_10 a1_5 c0b t10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_11 a1_5 c0 t11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_12 a1_6 c0b t12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_13 a1_6 c0 t13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_14 a1_7 c0b t14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_15 a1_7 c0 t15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_16 a1_8 c0b t16 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_17 a1_8 c0 t17 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_18 a1_9 c0b t18 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_19 a1_9 c0 t19 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_20 a1_10 c0b t20 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_21 a1_10 c0 t21 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_22 a1_11 c0b t22 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_23 a1_11 c0 t23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_24 a1_12 c0b t24 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_25 a1_12 c0 t25 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_26 a1_13 c0b t26 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_27 a1_13 c0 t27 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_28 a1_14 c0b t28 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_29 a1_14 c0 t29 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_30 a1_15 c0b t30 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_31 a1_15 c0 t31 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_32 a1_16 c0b t32 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_33 a1_16 c0 t33 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_34 a1_17 c0b t34 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_35 a1_17 c0 t35 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_36 a1_18 c0b t36 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_37 a1_18 c0 t37 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_38 a1_19 c0b t38 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_39 a1_19 c0 t39 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_40 a1_20 c0b t40 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_41 a1_20 c0 t41 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_42 a1_21 c0b t42 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_43 a1_21 c0 t43 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_44 a1_22 c0b t44 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_45 a1_22 c0 t45 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_46 a1_23 c0b t46 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_47 a1_23 c0 t47 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_48 a1_24 c0b t48 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_49 a1_24 c0 t49 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_50 a1_25 c0b t50 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_51 a1_25 c0 t51 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_52 a1_26 c0b t52 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_53 a1_26 c0 t53 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_54 a1_27 c0b t54 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_55 a1_27 c0 t55 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_56 a1_28 c0b t56 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_57 a1_28 c0 t57 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_58 a1_29 c0b t58 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_59 a1_29 c0 t59 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_60 a1_30 c0b t60 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_61 a1_30 c0 t61 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_62 a1_31 c0b t62 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling
XS0_63 a1_31 c0 t63 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series resistance against settling

* switch tree level 1
XS1_0 a2_0 c1b a1_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_1 a2_0 c1 a1_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_2 a2_1 c1b a1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_3 a2_1 c1 a1_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_4 a2_2 c1b a1_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_5 a2_2 c1 a1_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_6 a2_3 c1b a1_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_7 a2_3 c1 a1_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_8 a2_4 c1b a1_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_9 a2_4 c1 a1_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_10 a2_5 c1b a1_10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_11 a2_5 c1 a1_11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_12 a2_6 c1b a1_12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_13 a2_6 c1 a1_13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_14 a2_7 c1b a1_14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_15 a2_7 c1 a1_15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_16 a2_8 c1b a1_16 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_17 a2_8 c1 a1_17 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_18 a2_9 c1b a1_18 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_19 a2_9 c1 a1_19 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_20 a2_10 c1b a1_20 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_21 a2_10 c1 a1_21 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_22 a2_11 c1b a1_22 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_23 a2_11 c1 a1_23 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_24 a2_12 c1b a1_24 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_25 a2_12 c1 a1_25 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_26 a2_13 c1b a1_26 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_27 a2_13 c1 a1_27 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_28 a2_14 c1b a1_28 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_29 a2_14 c1 a1_29 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_30 a2_15 c1b a1_30 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling
XS1_31 a2_15 c1 a1_31 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series resistance against settling

* switch tree level 2
XS2_0 a3_0 c2b a2_0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_1 a3_0 c2 a2_1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_2 a3_1 c2b a2_2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_3 a3_1 c2 a2_3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_4 a3_2 c2b a2_4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_5 a3_2 c2 a2_5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_6 a3_3 c2b a2_6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_7 a3_3 c2 a2_7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_8 a3_4 c2b a2_8 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_9 a3_4 c2 a2_9 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_10 a3_5 c2b a2_10 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_11 a3_5 c2 a2_11 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_12 a3_6 c2b a2_12 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_13 a3_6 c2 a2_13 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_14 a3_7 c2b a2_14 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS2_15 a3_7 c2 a2_15 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling

* switch tree level 3
XS3_0 a4_0 c3b a3_0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS3_1 a4_0 c3 a3_1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS3_2 a4_1 c3b a3_2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS3_3 a4_1 c3 a3_3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS3_4 a4_2 c3b a3_4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS3_5 a4_2 c3 a3_5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS3_6 a4_3 c3b a3_6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling
XS3_7 a4_3 c3 a3_7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; series resistance against settling

* switch tree level 4
XS4_0 a5_0 c4b a4_0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; series resistance against settling
XS4_1 a5_0 c4 a4_1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; series resistance against settling
XS4_2 a5_1 c4b a4_2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; series resistance against settling
XS4_3 a5_1 c4 a4_3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; series resistance against settling

* switch tree level 5
XS5_0 vref c5b a5_0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; series resistance against settling
XS5_1 vref c5 a5_1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; series resistance against settling

* kickback filter
XCF vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 0.97 pF

.ends heiss_vref
