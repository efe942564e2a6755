* DQ slice

.subckt heiss_dq ck250 ck250b ck500 ck500b ck1g ck1gb d0 d1 d2 d3 d4 d5 d6 d7 wr_en odt_en emph stg0
+ stg1 stg2 puc0 puc1 puc2 puc3 puc4 puc5 puc6 puc7 puc8 puc9 puc10 puc11 puc12 puc13 puc14 puc15
+ puc16 puc17 puc18 puc19 puc20 puc21 puc22 puc23 puc24 puc25 puc26 puc27 puc28 puc29 puc30 puc31
+ puc32 puc33 puc34 puc35 puc36 puc37 puc38 puc39 puc40 puc41 puc42 puc43 puc44 puc45 puc46 puc47
+ pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8 pdc9 pdc10 pdc11 pdc12 pdc13 pdc14 pdc15 pdc16 pdc17
+ pdc18 pdc19 pdc20 pdc21 pdc22 pdc23 pdc24 pdc25 pdc26 pdc27 pdc28 pdc29 pdc30 pdc31 pdc32 pdc33
+ pdc34 pdc35 pdc36 pdc37 pdc38 pdc39 pdc40 pdc41 pdc42 pdc43 pdc44 pdc45 pdc46 pdc47 vref rck rckb
+ rst wp0 wp1 wp2 pad q0 q1 q2 q3 q4 q5 q6 q7 rclk vddq_io vddtx vddrx vss

* write path
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb q qd vddtx vss heiss_ser8
Xpredrv q qd wr_en odt_en emph stg0 stg1 stg2 put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4
+ pdt5 vddtx vss heiss_predrv
Xdrv put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5 puc0 puc1 puc2 puc3 puc4 puc5 puc6
+ puc7 puc8 puc9 puc10 puc11 puc12 puc13 puc14 puc15 puc16 puc17 puc18 puc19 puc20 puc21 puc22 puc23
+ puc24 puc25 puc26 puc27 puc28 puc29 puc30 puc31 puc32 puc33 puc34 puc35 puc36 puc37 puc38 puc39
+ puc40 puc41 puc42 puc43 puc44 puc45 puc46 puc47 pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8 pdc9
+ pdc10 pdc11 pdc12 pdc13 pdc14 pdc15 pdc16 pdc17 pdc18 pdc19 pdc20 pdc21 pdc22 pdc23 pdc24 pdc25
+ pdc26 pdc27 pdc28 pdc29 pdc30 pdc31 pdc32 pdc33 pdc34 pdc35 pdc36 pdc37 pdc38 pdc39 pdc40 pdc41
+ pdc42 pdc43 pdc44 pdc45 pdc46 pdc47 pad vddq_io vddtx vss heiss_drv
Xpad pad vddq_io vss heiss_pad

* read path
Xrise pad vref rck dr drb vddrx vss heiss_sampler
Xfall pad vref rckb df dfb vddrx vss heiss_sampler
Xdeser dr df rck rckb rst wp0 wp1 wp2 q0 q1 q2 q3 q4 q5 q6 q7 rclk vddrx vss heiss_deser8
.ends
