* Strobe pair

.subckt heiss_dqs ck1g ck1gb wr_en odt_en rd_en emph stg0 stg1 stg2 puc0 puc1 puc2 puc3 puc4 puc5
+ puc6 puc7 puc8 puc9 puc10 puc11 puc12 puc13 puc14 puc15 puc16 puc17 puc18 puc19 puc20 puc21 puc22
+ puc23 puc24 puc25 puc26 puc27 puc28 puc29 puc30 puc31 puc32 puc33 puc34 puc35 puc36 puc37 puc38
+ puc39 puc40 puc41 puc42 puc43 puc44 puc45 puc46 puc47 pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8
+ pdc9 pdc10 pdc11 pdc12 pdc13 pdc14 pdc15 pdc16 pdc17 pdc18 pdc19 pdc20 pdc21 pdc22 pdc23 pdc24
+ pdc25 pdc26 pdc27 pdc28 pdc29 pdc30 pdc31 pdc32 pdc33 pdc34 pdc35 pdc36 pdc37 pdc38 pdc39 pdc40
+ pdc41 pdc42 pdc43 pdc44 pdc45 pdc46 pdc47 dc0 dc1 dc2 dc3 dc4 dc5 pad_t pad_c rck rckb vddq_io
+ vddtx vddrx vss

* true strobe
Xgen_t wr_en ck1g ck1gb q_t qd_t vddtx vss heiss_dqsgen
Xpredrv_t q_t qd_t wr_en odt_en emph stg0 stg1 stg2 put_t_0 put_t_1 put_t_2 put_t_3 put_t_4 put_t_5
+ pdt_t_0 pdt_t_1 pdt_t_2 pdt_t_3 pdt_t_4 pdt_t_5 vddtx vss heiss_predrv
Xdrv_t put_t_0 put_t_1 put_t_2 put_t_3 put_t_4 put_t_5 pdt_t_0 pdt_t_1 pdt_t_2 pdt_t_3 pdt_t_4
+ pdt_t_5 puc0 puc1 puc2 puc3 puc4 puc5 puc6 puc7 puc8 puc9 puc10 puc11 puc12 puc13 puc14 puc15
+ puc16 puc17 puc18 puc19 puc20 puc21 puc22 puc23 puc24 puc25 puc26 puc27 puc28 puc29 puc30 puc31
+ puc32 puc33 puc34 puc35 puc36 puc37 puc38 puc39 puc40 puc41 puc42 puc43 puc44 puc45 puc46 puc47
+ pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8 pdc9 pdc10 pdc11 pdc12 pdc13 pdc14 pdc15 pdc16 pdc17
+ pdc18 pdc19 pdc20 pdc21 pdc22 pdc23 pdc24 pdc25 pdc26 pdc27 pdc28 pdc29 pdc30 pdc31 pdc32 pdc33
+ pdc34 pdc35 pdc36 pdc37 pdc38 pdc39 pdc40 pdc41 pdc42 pdc43 pdc44 pdc45 pdc46 pdc47 pad_t vddq_io
+ vddtx vss heiss_drv
Xpad_t pad_t vddq_io vss heiss_pad

* complement strobe
* The swapped clocks send the same bits half a 1 GHz period later, which is the inverse of 1010.
Xgen_c wr_en ck1gb ck1g q_c qd_c vddtx vss heiss_dqsgen
Xpredrv_c q_c qd_c wr_en odt_en emph stg0 stg1 stg2 put_c_0 put_c_1 put_c_2 put_c_3 put_c_4 put_c_5
+ pdt_c_0 pdt_c_1 pdt_c_2 pdt_c_3 pdt_c_4 pdt_c_5 vddtx vss heiss_predrv
Xdrv_c put_c_0 put_c_1 put_c_2 put_c_3 put_c_4 put_c_5 pdt_c_0 pdt_c_1 pdt_c_2 pdt_c_3 pdt_c_4
+ pdt_c_5 puc0 puc1 puc2 puc3 puc4 puc5 puc6 puc7 puc8 puc9 puc10 puc11 puc12 puc13 puc14 puc15
+ puc16 puc17 puc18 puc19 puc20 puc21 puc22 puc23 puc24 puc25 puc26 puc27 puc28 puc29 puc30 puc31
+ puc32 puc33 puc34 puc35 puc36 puc37 puc38 puc39 puc40 puc41 puc42 puc43 puc44 puc45 puc46 puc47
+ pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8 pdc9 pdc10 pdc11 pdc12 pdc13 pdc14 pdc15 pdc16 pdc17
+ pdc18 pdc19 pdc20 pdc21 pdc22 pdc23 pdc24 pdc25 pdc26 pdc27 pdc28 pdc29 pdc30 pdc31 pdc32 pdc33
+ pdc34 pdc35 pdc36 pdc37 pdc38 pdc39 pdc40 pdc41 pdc42 pdc43 pdc44 pdc45 pdc46 pdc47 pad_c vddq_io
+ vddtx vss heiss_drv
Xpad_c pad_c vddq_io vss heiss_pad

* strobe receiver and delay
Xreceiver pad_t pad_c rd_en strobe strobeb vddrx vss heiss_dqsrx
Xdelay strobe dc0 dc1 dc2 dc3 dc4 dc5 strobe_delayed vddrx vss heiss_dly
Xclock_read vss vss strobe_delayed rck250 rck250b rck500 rck500b rck rckb vddrx vss heiss_clkbuf
.ends
