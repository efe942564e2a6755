* Impedance calibration replicas and comparator

.subckt heiss_zq
+ zq puc0 puc1 puc2 puc3 puc4 puc5 puc6 puc7 puc8 puc9 puc10 puc11 puc12 puc13 puc14
+ puc15 puc16 puc17 puc18 puc19 puc20 puc21 puc22 puc23 puc24 puc25 puc26 puc27 puc28
+ puc29 puc30 puc31 puc32 puc33 puc34 puc35 puc36 puc37 puc38 puc39 puc40 puc41 puc42
+ puc43 puc44 puc45 puc46 puc47 pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 pdc6 pdc7 pdc8 pdc9 pdc10
+ pdc11 pdc12 pdc13 pdc14 pdc15 pdc16 pdc17 pdc18 pdc19 pdc20 pdc21 pdc22 pdc23 pdc24
+ pdc25 pdc26 pdc27 pdc28 pdc29 pdc30 pdc31 pdc32 pdc33 pdc34 pdc35 pdc36 pdc37 pdc38
+ pdc39 pdc40 pdc41 pdc42 pdc43 pdc44 pdc45 pdc46 pdc47 sel swap clk cmp vddq vdd vss

* ZQ pin pull-up replica
* Every leg and enable copies the driver's pull-up. The leg gates are tied on at VDD as the
* tap buffer holds them, and the code bits drive the enables directly.
XLfzu0 vddq vdd zq vss sky130_fd_pr__nfet_01v8 W=3.22 L=0.15 nf=3 ad=0.623 as=0.623 pd=5.45 ps=5.45 ; as XLfpu0
XLfzu1 vddq vdd zq vss sky130_fd_pr__nfet_01v8 W=3.07 L=0.15 nf=3 ad=0.594 as=0.594 pd=5.25 ps=5.25 ; as XLfpu1
XLfzu2 vddq vdd zq vss sky130_fd_pr__nfet_01v8 W=2.92 L=0.15 nf=3 ad=0.565 as=0.565 pd=5.05 ps=5.05 ; as XLfpu2
XLfzu3 vddq vdd zq vss sky130_fd_pr__nfet_01v8 W=2.77 L=0.15 nf=3 ad=0.536 as=0.536 pd=4.85 ps=4.85 ; as XLfpu3
XLfzu4 vddq vdd zq vss sky130_fd_pr__nfet_01v8 W=2.62 L=0.15 nf=3 ad=0.507 as=0.507 pd=4.65 ps=4.65 ; as XLfpu4
XLfzu5 vddq vdd zq vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; as XLfpu5
XEzu0 vddq puc0 zux0 vss sky130_fd_pr__nfet_01v8 W=1.89 L=0.15 nf=1 ad=0.548 as=0.548 pd=4.36 ps=4.36 ; as XEpu0
XLzu0 zux0 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84 ; as XLpu0
XEzu1 vddq puc1 zux1 vss sky130_fd_pr__nfet_01v8 W=1.945 L=0.15 nf=1 ad=0.564 as=0.564 pd=4.47 ps=4.47 ; as XEpu1
XLzu1 zux1 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; as XLpu1
XEzu2 vddq puc2 zux2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; as XEpu2
XLzu2 zux2 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.665 L=0.15 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 ; as XLpu2
XEzu3 vddq puc3 zux3 vss sky130_fd_pr__nfet_01v8 W=2.06 L=0.15 nf=2 ad=0.299 as=0.597 pd=2.64 ps=5.28 ; as XEpu3
XLzu3 zux3 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.685 L=0.15 nf=1 ad=0.199 as=0.199 pd=1.95 ps=1.95 ; as XLpu3
XEzu4 vddq puc4 zux4 vss sky130_fd_pr__nfet_01v8 W=2.12 L=0.15 nf=2 ad=0.307 as=0.615 pd=2.7 ps=5.4 ; as XEpu4
XLzu4 zux4 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.705 L=0.15 nf=1 ad=0.204 as=0.204 pd=1.99 ps=1.99 ; as XLpu4
XEzu5 vddq puc5 zux5 vss sky130_fd_pr__nfet_01v8 W=2.18 L=0.15 nf=2 ad=0.316 as=0.632 pd=2.76 ps=5.52 ; as XEpu5
XLzu5 zux5 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.725 L=0.15 nf=1 ad=0.21 as=0.21 pd=2.03 ps=2.03 ; as XLpu5
XEzu6 vddq puc6 zux6 vss sky130_fd_pr__nfet_01v8 W=2.245 L=0.15 nf=2 ad=0.326 as=0.651 pd=2.83 ps=5.65 ; as XEpu6
XLzu6 zux6 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08 ; as XLpu6
XEzu7 vddq puc7 zux7 vss sky130_fd_pr__nfet_01v8 W=2.31 L=0.15 nf=2 ad=0.335 as=0.67 pd=2.89 ps=5.78 ; as XEpu7
XLzu7 zux7 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.77 L=0.15 nf=1 ad=0.223 as=0.223 pd=2.12 ps=2.12 ; as XLpu7
XEzu8 vddq puc8 zux8 vss sky130_fd_pr__nfet_01v8 W=2.375 L=0.15 nf=2 ad=0.344 as=0.689 pd=2.96 ps=5.91 ; as XEpu8
XLzu8 zux8 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.79 L=0.15 nf=1 ad=0.229 as=0.229 pd=2.16 ps=2.16 ; as XLpu8
XEzu9 vddq puc9 zux9 vss sky130_fd_pr__nfet_01v8 W=2.445 L=0.15 nf=2 ad=0.355 as=0.709 pd=3.02 ps=6.05 ; as XEpu9
XLzu9 zux9 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.815 L=0.15 nf=1 ad=0.236 as=0.236 pd=2.21 ps=2.21 ; as XLpu9
XEzu10 vddq puc10 zux10 vss sky130_fd_pr__nfet_01v8 W=2.515 L=0.15 nf=2 ad=0.365 as=0.729 pd=3.1 ps=6.19 ; as XEpu10
XLzu10 zux10 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XLpu10
XEzu11 vddq puc11 zux11 vss sky130_fd_pr__nfet_01v8 W=2.59 L=0.15 nf=2 ad=0.376 as=0.751 pd=3.17 ps=6.34 ; as XEpu11
XLzu11 zux11 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.865 L=0.15 nf=1 ad=0.251 as=0.251 pd=2.31 ps=2.31 ; as XLpu11
XEzu12 vddq puc12 zux12 vss sky130_fd_pr__nfet_01v8 W=2.665 L=0.15 nf=2 ad=0.386 as=0.773 pd=3.25 ps=6.49 ; as XEpu12
XLzu12 zux12 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.89 L=0.15 nf=1 ad=0.258 as=0.258 pd=2.36 ps=2.36 ; as XLpu12
XEzu13 vddq puc13 zux13 vss sky130_fd_pr__nfet_01v8 W=2.74 L=0.15 nf=2 ad=0.397 as=0.795 pd=3.32 ps=6.64 ; as XEpu13
XLzu13 zux13 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.915 L=0.15 nf=1 ad=0.265 as=0.265 pd=2.41 ps=2.41 ; as XLpu13
XEzu14 vddq puc14 zux14 vss sky130_fd_pr__nfet_01v8 W=2.82 L=0.15 nf=2 ad=0.409 as=0.818 pd=3.4 ps=6.8 ; as XEpu14
XLzu14 zux14 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.94 L=0.15 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46 ; as XLpu14
XEzu15 vddq puc15 zux15 vss sky130_fd_pr__nfet_01v8 W=2.9 L=0.15 nf=2 ad=0.42 as=0.841 pd=3.48 ps=6.96 ; as XEpu15
XLzu15 zux15 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.965 L=0.15 nf=1 ad=0.28 as=0.28 pd=2.51 ps=2.51 ; as XLpu15
XEzu16 vddq puc16 zux16 vss sky130_fd_pr__nfet_01v8 W=2.985 L=0.15 nf=2 ad=0.433 as=0.866 pd=3.56 ps=7.13 ; as XEpu16
XLzu16 zux16 vdd zq vss sky130_fd_pr__nfet_01v8 W=0.995 L=0.15 nf=1 ad=0.289 as=0.289 pd=2.57 ps=2.57 ; as XLpu16
XEzu17 vddq puc17 zux17 vss sky130_fd_pr__nfet_01v8 W=3.075 L=0.15 nf=2 ad=0.446 as=0.892 pd=3.66 ps=7.31 ; as XEpu17
XLzu17 zux17 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.025 L=0.15 nf=1 ad=0.297 as=0.297 pd=2.63 ps=2.63 ; as XLpu17
XEzu18 vddq puc18 zux18 vss sky130_fd_pr__nfet_01v8 W=3.16 L=0.15 nf=2 ad=0.458 as=0.916 pd=3.74 ps=7.48 ; as XEpu18
XLzu18 zux18 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.055 L=0.15 nf=1 ad=0.306 as=0.306 pd=2.69 ps=2.69 ; as XLpu18
XEzu19 vddq puc19 zux19 vss sky130_fd_pr__nfet_01v8 W=3.255 L=0.15 nf=2 ad=0.472 as=0.944 pd=3.83 ps=7.67 ; as XEpu19
XLzu19 zux19 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.085 L=0.15 nf=1 ad=0.315 as=0.315 pd=2.75 ps=2.75 ; as XLpu19
XEzu20 vddq puc20 zux20 vss sky130_fd_pr__nfet_01v8 W=3.35 L=0.15 nf=2 ad=0.486 as=0.971 pd=3.93 ps=7.86 ; as XEpu20
XLzu20 zux20 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.115 L=0.15 nf=1 ad=0.323 as=0.323 pd=2.81 ps=2.81 ; as XLpu20
XEzu21 vddq puc21 zux21 vss sky130_fd_pr__nfet_01v8 W=3.445 L=0.15 nf=2 ad=0.5 as=0.999 pd=4.03 ps=8.05 ; as XEpu21
XLzu21 zux21 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.15 L=0.15 nf=1 ad=0.334 as=0.334 pd=2.88 ps=2.88 ; as XLpu21
XEzu22 vddq puc22 zux22 vss sky130_fd_pr__nfet_01v8 W=3.545 L=0.15 nf=2 ad=0.514 as=1.03 pd=4.12 ps=8.25 ; as XEpu22
XLzu22 zux22 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.18 L=0.15 nf=1 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; as XLpu22
XEzu23 vddq puc23 zux23 vss sky130_fd_pr__nfet_01v8 W=3.65 L=0.15 nf=2 ad=0.529 as=1.06 pd=4.23 ps=8.46 ; as XEpu23
XLzu23 zux23 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.215 L=0.15 nf=1 ad=0.352 as=0.352 pd=3.01 ps=3.01 ; as XLpu23
XEzu24 vddq puc24 zux24 vss sky130_fd_pr__nfet_01v8 W=3.755 L=0.15 nf=2 ad=0.544 as=1.09 pd=4.33 ps=8.67 ; as XEpu24
XLzu24 zux24 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08 ; as XLpu24
XEzu25 vddq puc25 zux25 vss sky130_fd_pr__nfet_01v8 W=3.86 L=0.15 nf=2 ad=0.56 as=1.12 pd=4.44 ps=8.88 ; as XEpu25
XLzu25 zux25 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.285 L=0.15 nf=1 ad=0.373 as=0.373 pd=3.15 ps=3.15 ; as XLpu25
XEzu26 vddq puc26 zux26 vss sky130_fd_pr__nfet_01v8 W=3.975 L=0.15 nf=2 ad=0.576 as=1.15 pd=4.55 ps=9.11 ; as XEpu26
XLzu26 zux26 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.325 L=0.15 nf=1 ad=0.384 as=0.384 pd=3.23 ps=3.23 ; as XLpu26
XEzu27 vddq puc27 zux27 vss sky130_fd_pr__nfet_01v8 W=4.09 L=0.15 nf=3 ad=0.791 as=0.791 pd=6.61 ps=6.61 ; as XEpu27
XLzu27 zux27 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.365 L=0.15 nf=1 ad=0.396 as=0.396 pd=3.31 ps=3.31 ; as XLpu27
XEzu28 vddq puc28 zux28 vss sky130_fd_pr__nfet_01v8 W=4.21 L=0.15 nf=3 ad=0.814 as=0.814 pd=6.77 ps=6.77 ; as XEpu28
XLzu28 zux28 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.405 L=0.15 nf=1 ad=0.407 as=0.407 pd=3.39 ps=3.39 ; as XLpu28
XEzu29 vddq puc29 zux29 vss sky130_fd_pr__nfet_01v8 W=4.33 L=0.15 nf=3 ad=0.837 as=0.837 pd=6.93 ps=6.93 ; as XEpu29
XLzu29 zux29 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.445 L=0.15 nf=1 ad=0.419 as=0.419 pd=3.47 ps=3.47 ; as XLpu29
XEzu30 vddq puc30 zux30 vss sky130_fd_pr__nfet_01v8 W=4.455 L=0.15 nf=3 ad=0.861 as=0.861 pd=7.1 ps=7.1 ; as XEpu30
XLzu30 zux30 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.485 L=0.15 nf=1 ad=0.431 as=0.431 pd=3.55 ps=3.55 ; as XLpu30
XEzu31 vddq puc31 zux31 vss sky130_fd_pr__nfet_01v8 W=4.585 L=0.15 nf=3 ad=0.886 as=0.886 pd=7.27 ps=7.27 ; as XEpu31
XLzu31 zux31 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.53 L=0.15 nf=1 ad=0.444 as=0.444 pd=3.64 ps=3.64 ; as XLpu31
XEzu32 vddq puc32 zux32 vss sky130_fd_pr__nfet_01v8 W=4.72 L=0.15 nf=3 ad=0.913 as=0.913 pd=7.45 ps=7.45 ; as XEpu32
XLzu32 zux32 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.575 L=0.15 nf=1 ad=0.457 as=0.457 pd=3.73 ps=3.73 ; as XLpu32
XEzu33 vddq puc33 zux33 vss sky130_fd_pr__nfet_01v8 W=4.855 L=0.15 nf=3 ad=0.939 as=0.939 pd=7.63 ps=7.63 ; as XEpu33
XLzu33 zux33 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.62 L=0.15 nf=1 ad=0.47 as=0.47 pd=3.82 ps=3.82 ; as XLpu33
XEzu34 vddq puc34 zux34 vss sky130_fd_pr__nfet_01v8 W=4.995 L=0.15 nf=3 ad=0.966 as=0.966 pd=7.82 ps=7.82 ; as XEpu34
XLzu34 zux34 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.665 L=0.15 nf=1 ad=0.483 as=0.483 pd=3.91 ps=3.91 ; as XLpu34
XEzu35 vddq puc35 zux35 vss sky130_fd_pr__nfet_01v8 W=5.14 L=0.15 nf=3 ad=0.994 as=0.994 pd=8.01 ps=8.01 ; as XEpu35
XLzu35 zux35 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.715 L=0.15 nf=1 ad=0.497 as=0.497 pd=4.01 ps=4.01 ; as XLpu35
XEzu36 vddq puc36 zux36 vss sky130_fd_pr__nfet_01v8 W=5.29 L=0.15 nf=3 ad=1.02 as=1.02 pd=8.21 ps=8.21 ; as XEpu36
XLzu36 zux36 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.765 L=0.15 nf=1 ad=0.512 as=0.512 pd=4.11 ps=4.11 ; as XLpu36
XEzu37 vddq puc37 zux37 vss sky130_fd_pr__nfet_01v8 W=5.445 L=0.15 nf=3 ad=1.05 as=1.05 pd=8.42 ps=8.42 ; as XEpu37
XLzu37 zux37 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.815 L=0.15 nf=1 ad=0.526 as=0.526 pd=4.21 ps=4.21 ; as XLpu37
XEzu38 vddq puc38 zux38 vss sky130_fd_pr__nfet_01v8 W=5.6 L=0.15 nf=3 ad=1.08 as=1.08 pd=8.63 ps=8.63 ; as XEpu38
XLzu38 zux38 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.865 L=0.15 nf=1 ad=0.541 as=0.541 pd=4.31 ps=4.31 ; as XLpu38
XEzu39 vddq puc39 zux39 vss sky130_fd_pr__nfet_01v8 W=5.765 L=0.15 nf=3 ad=1.11 as=1.11 pd=8.85 ps=8.85 ; as XEpu39
XLzu39 zux39 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.92 L=0.15 nf=1 ad=0.557 as=0.557 pd=4.42 ps=4.42 ; as XLpu39
XEzu40 vddq puc40 zux40 vss sky130_fd_pr__nfet_01v8 W=5.93 L=0.15 nf=3 ad=1.15 as=1.15 pd=9.07 ps=9.07 ; as XEpu40
XLzu40 zux40 vdd zq vss sky130_fd_pr__nfet_01v8 W=1.975 L=0.15 nf=1 ad=0.573 as=0.573 pd=4.53 ps=4.53 ; as XLpu40
XEzu41 vddq puc41 zux41 vss sky130_fd_pr__nfet_01v8 W=6.1 L=0.15 nf=4 ad=0.885 as=1.33 pd=7.26 ps=10.9 ; as XEpu41
XLzu41 zux41 vdd zq vss sky130_fd_pr__nfet_01v8 W=2.035 L=0.15 nf=2 ad=0.295 as=0.59 pd=2.62 ps=5.23 ; as XLpu41
XEzu42 vddq puc42 zux42 vss sky130_fd_pr__nfet_01v8 W=6.28 L=0.15 nf=4 ad=0.911 as=1.37 pd=7.44 ps=11.2 ; as XEpu42
XLzu42 zux42 vdd zq vss sky130_fd_pr__nfet_01v8 W=2.095 L=0.15 nf=2 ad=0.304 as=0.608 pd=2.68 ps=5.35 ; as XLpu42
XEzu43 vddq puc43 zux43 vss sky130_fd_pr__nfet_01v8 W=6.46 L=0.15 nf=4 ad=0.937 as=1.41 pd=7.62 ps=11.4 ; as XEpu43
XLzu43 zux43 vdd zq vss sky130_fd_pr__nfet_01v8 W=2.155 L=0.15 nf=2 ad=0.312 as=0.625 pd=2.74 ps=5.47 ; as XLpu43
XEzu44 vddq puc44 zux44 vss sky130_fd_pr__nfet_01v8 W=6.65 L=0.15 nf=4 ad=0.964 as=1.45 pd=7.81 ps=11.7 ; as XEpu44
XLzu44 zux44 vdd zq vss sky130_fd_pr__nfet_01v8 W=2.215 L=0.15 nf=2 ad=0.321 as=0.642 pd=2.79 ps=5.59 ; as XLpu44
XEzu45 vddq puc45 zux45 vss sky130_fd_pr__nfet_01v8 W=6.84 L=0.15 nf=4 ad=0.992 as=1.49 pd=8 ps=12 ; as XEpu45
XLzu45 zux45 vdd zq vss sky130_fd_pr__nfet_01v8 W=2.28 L=0.15 nf=2 ad=0.331 as=0.661 pd=2.86 ps=5.72 ; as XLpu45
XEzu46 vddq puc46 zux46 vss sky130_fd_pr__nfet_01v8 W=7.04 L=0.15 nf=4 ad=1.02 as=1.53 pd=8.2 ps=12.3 ; as XEpu46
XLzu46 zux46 vdd zq vss sky130_fd_pr__nfet_01v8 W=2.345 L=0.15 nf=2 ad=0.34 as=0.68 pd=2.93 ps=5.85 ; as XLpu46
XEzu47 vddq puc47 zux47 vss sky130_fd_pr__nfet_01v8 W=7.245 L=0.15 nf=4 ad=1.05 as=1.58 pd=8.4 ps=12.6 ; as XEpu47
XLzu47 zux47 vdd zq vss sky130_fd_pr__nfet_01v8 W=2.415 L=0.15 nf=2 ad=0.35 as=0.7 pd=3 ps=5.99 ; as XLpu47
* half of trim 24, the step that mid code adds next
XEHzu vddq vdd zuxh vss sky130_fd_pr__nfet_01v8 W=1.875 L=0.15 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33 ; half of XEpu24, held on
XLHzu zuxh vdd zq vss sky130_fd_pr__nfet_01v8 W=0.625 L=0.15 nf=1 ad=0.181 as=0.181 pd=1.83 ps=1.83 ; half of XLpu24

* Internal pull-up replica
XLfiu0 vddq vdd mid vss sky130_fd_pr__nfet_01v8 W=3.22 L=0.15 nf=3 ad=0.623 as=0.623 pd=5.45 ps=5.45 ; as XLfpu0
XLfiu1 vddq vdd mid vss sky130_fd_pr__nfet_01v8 W=3.07 L=0.15 nf=3 ad=0.594 as=0.594 pd=5.25 ps=5.25 ; as XLfpu1
XLfiu2 vddq vdd mid vss sky130_fd_pr__nfet_01v8 W=2.92 L=0.15 nf=3 ad=0.565 as=0.565 pd=5.05 ps=5.05 ; as XLfpu2
XLfiu3 vddq vdd mid vss sky130_fd_pr__nfet_01v8 W=2.77 L=0.15 nf=3 ad=0.536 as=0.536 pd=4.85 ps=4.85 ; as XLfpu3
XLfiu4 vddq vdd mid vss sky130_fd_pr__nfet_01v8 W=2.62 L=0.15 nf=3 ad=0.507 as=0.507 pd=4.65 ps=4.65 ; as XLfpu4
XLfiu5 vddq vdd mid vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; as XLfpu5
XEiu0 vddq puc0 iux0 vss sky130_fd_pr__nfet_01v8 W=1.89 L=0.15 nf=1 ad=0.548 as=0.548 pd=4.36 ps=4.36 ; as XEpu0
XLiu0 iux0 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84 ; as XLpu0
XEiu1 vddq puc1 iux1 vss sky130_fd_pr__nfet_01v8 W=1.945 L=0.15 nf=1 ad=0.564 as=0.564 pd=4.47 ps=4.47 ; as XEpu1
XLiu1 iux1 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; as XLpu1
XEiu2 vddq puc2 iux2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; as XEpu2
XLiu2 iux2 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.665 L=0.15 nf=1 ad=0.193 as=0.193 pd=1.91 ps=1.91 ; as XLpu2
XEiu3 vddq puc3 iux3 vss sky130_fd_pr__nfet_01v8 W=2.06 L=0.15 nf=2 ad=0.299 as=0.597 pd=2.64 ps=5.28 ; as XEpu3
XLiu3 iux3 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.685 L=0.15 nf=1 ad=0.199 as=0.199 pd=1.95 ps=1.95 ; as XLpu3
XEiu4 vddq puc4 iux4 vss sky130_fd_pr__nfet_01v8 W=2.12 L=0.15 nf=2 ad=0.307 as=0.615 pd=2.7 ps=5.4 ; as XEpu4
XLiu4 iux4 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.705 L=0.15 nf=1 ad=0.204 as=0.204 pd=1.99 ps=1.99 ; as XLpu4
XEiu5 vddq puc5 iux5 vss sky130_fd_pr__nfet_01v8 W=2.18 L=0.15 nf=2 ad=0.316 as=0.632 pd=2.76 ps=5.52 ; as XEpu5
XLiu5 iux5 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.725 L=0.15 nf=1 ad=0.21 as=0.21 pd=2.03 ps=2.03 ; as XLpu5
XEiu6 vddq puc6 iux6 vss sky130_fd_pr__nfet_01v8 W=2.245 L=0.15 nf=2 ad=0.326 as=0.651 pd=2.83 ps=5.65 ; as XEpu6
XLiu6 iux6 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08 ; as XLpu6
XEiu7 vddq puc7 iux7 vss sky130_fd_pr__nfet_01v8 W=2.31 L=0.15 nf=2 ad=0.335 as=0.67 pd=2.89 ps=5.78 ; as XEpu7
XLiu7 iux7 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.77 L=0.15 nf=1 ad=0.223 as=0.223 pd=2.12 ps=2.12 ; as XLpu7
XEiu8 vddq puc8 iux8 vss sky130_fd_pr__nfet_01v8 W=2.375 L=0.15 nf=2 ad=0.344 as=0.689 pd=2.96 ps=5.91 ; as XEpu8
XLiu8 iux8 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.79 L=0.15 nf=1 ad=0.229 as=0.229 pd=2.16 ps=2.16 ; as XLpu8
XEiu9 vddq puc9 iux9 vss sky130_fd_pr__nfet_01v8 W=2.445 L=0.15 nf=2 ad=0.355 as=0.709 pd=3.02 ps=6.05 ; as XEpu9
XLiu9 iux9 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.815 L=0.15 nf=1 ad=0.236 as=0.236 pd=2.21 ps=2.21 ; as XLpu9
XEiu10 vddq puc10 iux10 vss sky130_fd_pr__nfet_01v8 W=2.515 L=0.15 nf=2 ad=0.365 as=0.729 pd=3.1 ps=6.19 ; as XEpu10
XLiu10 iux10 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XLpu10
XEiu11 vddq puc11 iux11 vss sky130_fd_pr__nfet_01v8 W=2.59 L=0.15 nf=2 ad=0.376 as=0.751 pd=3.17 ps=6.34 ; as XEpu11
XLiu11 iux11 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.865 L=0.15 nf=1 ad=0.251 as=0.251 pd=2.31 ps=2.31 ; as XLpu11
XEiu12 vddq puc12 iux12 vss sky130_fd_pr__nfet_01v8 W=2.665 L=0.15 nf=2 ad=0.386 as=0.773 pd=3.25 ps=6.49 ; as XEpu12
XLiu12 iux12 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.89 L=0.15 nf=1 ad=0.258 as=0.258 pd=2.36 ps=2.36 ; as XLpu12
XEiu13 vddq puc13 iux13 vss sky130_fd_pr__nfet_01v8 W=2.74 L=0.15 nf=2 ad=0.397 as=0.795 pd=3.32 ps=6.64 ; as XEpu13
XLiu13 iux13 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.915 L=0.15 nf=1 ad=0.265 as=0.265 pd=2.41 ps=2.41 ; as XLpu13
XEiu14 vddq puc14 iux14 vss sky130_fd_pr__nfet_01v8 W=2.82 L=0.15 nf=2 ad=0.409 as=0.818 pd=3.4 ps=6.8 ; as XEpu14
XLiu14 iux14 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.94 L=0.15 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46 ; as XLpu14
XEiu15 vddq puc15 iux15 vss sky130_fd_pr__nfet_01v8 W=2.9 L=0.15 nf=2 ad=0.42 as=0.841 pd=3.48 ps=6.96 ; as XEpu15
XLiu15 iux15 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.965 L=0.15 nf=1 ad=0.28 as=0.28 pd=2.51 ps=2.51 ; as XLpu15
XEiu16 vddq puc16 iux16 vss sky130_fd_pr__nfet_01v8 W=2.985 L=0.15 nf=2 ad=0.433 as=0.866 pd=3.56 ps=7.13 ; as XEpu16
XLiu16 iux16 vdd mid vss sky130_fd_pr__nfet_01v8 W=0.995 L=0.15 nf=1 ad=0.289 as=0.289 pd=2.57 ps=2.57 ; as XLpu16
XEiu17 vddq puc17 iux17 vss sky130_fd_pr__nfet_01v8 W=3.075 L=0.15 nf=2 ad=0.446 as=0.892 pd=3.66 ps=7.31 ; as XEpu17
XLiu17 iux17 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.025 L=0.15 nf=1 ad=0.297 as=0.297 pd=2.63 ps=2.63 ; as XLpu17
XEiu18 vddq puc18 iux18 vss sky130_fd_pr__nfet_01v8 W=3.16 L=0.15 nf=2 ad=0.458 as=0.916 pd=3.74 ps=7.48 ; as XEpu18
XLiu18 iux18 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.055 L=0.15 nf=1 ad=0.306 as=0.306 pd=2.69 ps=2.69 ; as XLpu18
XEiu19 vddq puc19 iux19 vss sky130_fd_pr__nfet_01v8 W=3.255 L=0.15 nf=2 ad=0.472 as=0.944 pd=3.83 ps=7.67 ; as XEpu19
XLiu19 iux19 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.085 L=0.15 nf=1 ad=0.315 as=0.315 pd=2.75 ps=2.75 ; as XLpu19
XEiu20 vddq puc20 iux20 vss sky130_fd_pr__nfet_01v8 W=3.35 L=0.15 nf=2 ad=0.486 as=0.971 pd=3.93 ps=7.86 ; as XEpu20
XLiu20 iux20 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.115 L=0.15 nf=1 ad=0.323 as=0.323 pd=2.81 ps=2.81 ; as XLpu20
XEiu21 vddq puc21 iux21 vss sky130_fd_pr__nfet_01v8 W=3.445 L=0.15 nf=2 ad=0.5 as=0.999 pd=4.03 ps=8.05 ; as XEpu21
XLiu21 iux21 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.15 L=0.15 nf=1 ad=0.334 as=0.334 pd=2.88 ps=2.88 ; as XLpu21
XEiu22 vddq puc22 iux22 vss sky130_fd_pr__nfet_01v8 W=3.545 L=0.15 nf=2 ad=0.514 as=1.03 pd=4.12 ps=8.25 ; as XEpu22
XLiu22 iux22 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.18 L=0.15 nf=1 ad=0.342 as=0.342 pd=2.94 ps=2.94 ; as XLpu22
XEiu23 vddq puc23 iux23 vss sky130_fd_pr__nfet_01v8 W=3.65 L=0.15 nf=2 ad=0.529 as=1.06 pd=4.23 ps=8.46 ; as XEpu23
XLiu23 iux23 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.215 L=0.15 nf=1 ad=0.352 as=0.352 pd=3.01 ps=3.01 ; as XLpu23
XEiu24 vddq puc24 iux24 vss sky130_fd_pr__nfet_01v8 W=3.755 L=0.15 nf=2 ad=0.544 as=1.09 pd=4.33 ps=8.67 ; as XEpu24
XLiu24 iux24 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08 ; as XLpu24
XEiu25 vddq puc25 iux25 vss sky130_fd_pr__nfet_01v8 W=3.86 L=0.15 nf=2 ad=0.56 as=1.12 pd=4.44 ps=8.88 ; as XEpu25
XLiu25 iux25 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.285 L=0.15 nf=1 ad=0.373 as=0.373 pd=3.15 ps=3.15 ; as XLpu25
XEiu26 vddq puc26 iux26 vss sky130_fd_pr__nfet_01v8 W=3.975 L=0.15 nf=2 ad=0.576 as=1.15 pd=4.55 ps=9.11 ; as XEpu26
XLiu26 iux26 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.325 L=0.15 nf=1 ad=0.384 as=0.384 pd=3.23 ps=3.23 ; as XLpu26
XEiu27 vddq puc27 iux27 vss sky130_fd_pr__nfet_01v8 W=4.09 L=0.15 nf=3 ad=0.791 as=0.791 pd=6.61 ps=6.61 ; as XEpu27
XLiu27 iux27 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.365 L=0.15 nf=1 ad=0.396 as=0.396 pd=3.31 ps=3.31 ; as XLpu27
XEiu28 vddq puc28 iux28 vss sky130_fd_pr__nfet_01v8 W=4.21 L=0.15 nf=3 ad=0.814 as=0.814 pd=6.77 ps=6.77 ; as XEpu28
XLiu28 iux28 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.405 L=0.15 nf=1 ad=0.407 as=0.407 pd=3.39 ps=3.39 ; as XLpu28
XEiu29 vddq puc29 iux29 vss sky130_fd_pr__nfet_01v8 W=4.33 L=0.15 nf=3 ad=0.837 as=0.837 pd=6.93 ps=6.93 ; as XEpu29
XLiu29 iux29 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.445 L=0.15 nf=1 ad=0.419 as=0.419 pd=3.47 ps=3.47 ; as XLpu29
XEiu30 vddq puc30 iux30 vss sky130_fd_pr__nfet_01v8 W=4.455 L=0.15 nf=3 ad=0.861 as=0.861 pd=7.1 ps=7.1 ; as XEpu30
XLiu30 iux30 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.485 L=0.15 nf=1 ad=0.431 as=0.431 pd=3.55 ps=3.55 ; as XLpu30
XEiu31 vddq puc31 iux31 vss sky130_fd_pr__nfet_01v8 W=4.585 L=0.15 nf=3 ad=0.886 as=0.886 pd=7.27 ps=7.27 ; as XEpu31
XLiu31 iux31 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.53 L=0.15 nf=1 ad=0.444 as=0.444 pd=3.64 ps=3.64 ; as XLpu31
XEiu32 vddq puc32 iux32 vss sky130_fd_pr__nfet_01v8 W=4.72 L=0.15 nf=3 ad=0.913 as=0.913 pd=7.45 ps=7.45 ; as XEpu32
XLiu32 iux32 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.575 L=0.15 nf=1 ad=0.457 as=0.457 pd=3.73 ps=3.73 ; as XLpu32
XEiu33 vddq puc33 iux33 vss sky130_fd_pr__nfet_01v8 W=4.855 L=0.15 nf=3 ad=0.939 as=0.939 pd=7.63 ps=7.63 ; as XEpu33
XLiu33 iux33 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.62 L=0.15 nf=1 ad=0.47 as=0.47 pd=3.82 ps=3.82 ; as XLpu33
XEiu34 vddq puc34 iux34 vss sky130_fd_pr__nfet_01v8 W=4.995 L=0.15 nf=3 ad=0.966 as=0.966 pd=7.82 ps=7.82 ; as XEpu34
XLiu34 iux34 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.665 L=0.15 nf=1 ad=0.483 as=0.483 pd=3.91 ps=3.91 ; as XLpu34
XEiu35 vddq puc35 iux35 vss sky130_fd_pr__nfet_01v8 W=5.14 L=0.15 nf=3 ad=0.994 as=0.994 pd=8.01 ps=8.01 ; as XEpu35
XLiu35 iux35 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.715 L=0.15 nf=1 ad=0.497 as=0.497 pd=4.01 ps=4.01 ; as XLpu35
XEiu36 vddq puc36 iux36 vss sky130_fd_pr__nfet_01v8 W=5.29 L=0.15 nf=3 ad=1.02 as=1.02 pd=8.21 ps=8.21 ; as XEpu36
XLiu36 iux36 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.765 L=0.15 nf=1 ad=0.512 as=0.512 pd=4.11 ps=4.11 ; as XLpu36
XEiu37 vddq puc37 iux37 vss sky130_fd_pr__nfet_01v8 W=5.445 L=0.15 nf=3 ad=1.05 as=1.05 pd=8.42 ps=8.42 ; as XEpu37
XLiu37 iux37 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.815 L=0.15 nf=1 ad=0.526 as=0.526 pd=4.21 ps=4.21 ; as XLpu37
XEiu38 vddq puc38 iux38 vss sky130_fd_pr__nfet_01v8 W=5.6 L=0.15 nf=3 ad=1.08 as=1.08 pd=8.63 ps=8.63 ; as XEpu38
XLiu38 iux38 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.865 L=0.15 nf=1 ad=0.541 as=0.541 pd=4.31 ps=4.31 ; as XLpu38
XEiu39 vddq puc39 iux39 vss sky130_fd_pr__nfet_01v8 W=5.765 L=0.15 nf=3 ad=1.11 as=1.11 pd=8.85 ps=8.85 ; as XEpu39
XLiu39 iux39 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.92 L=0.15 nf=1 ad=0.557 as=0.557 pd=4.42 ps=4.42 ; as XLpu39
XEiu40 vddq puc40 iux40 vss sky130_fd_pr__nfet_01v8 W=5.93 L=0.15 nf=3 ad=1.15 as=1.15 pd=9.07 ps=9.07 ; as XEpu40
XLiu40 iux40 vdd mid vss sky130_fd_pr__nfet_01v8 W=1.975 L=0.15 nf=1 ad=0.573 as=0.573 pd=4.53 ps=4.53 ; as XLpu40
XEiu41 vddq puc41 iux41 vss sky130_fd_pr__nfet_01v8 W=6.1 L=0.15 nf=4 ad=0.885 as=1.33 pd=7.26 ps=10.9 ; as XEpu41
XLiu41 iux41 vdd mid vss sky130_fd_pr__nfet_01v8 W=2.035 L=0.15 nf=2 ad=0.295 as=0.59 pd=2.62 ps=5.23 ; as XLpu41
XEiu42 vddq puc42 iux42 vss sky130_fd_pr__nfet_01v8 W=6.28 L=0.15 nf=4 ad=0.911 as=1.37 pd=7.44 ps=11.2 ; as XEpu42
XLiu42 iux42 vdd mid vss sky130_fd_pr__nfet_01v8 W=2.095 L=0.15 nf=2 ad=0.304 as=0.608 pd=2.68 ps=5.35 ; as XLpu42
XEiu43 vddq puc43 iux43 vss sky130_fd_pr__nfet_01v8 W=6.46 L=0.15 nf=4 ad=0.937 as=1.41 pd=7.62 ps=11.4 ; as XEpu43
XLiu43 iux43 vdd mid vss sky130_fd_pr__nfet_01v8 W=2.155 L=0.15 nf=2 ad=0.312 as=0.625 pd=2.74 ps=5.47 ; as XLpu43
XEiu44 vddq puc44 iux44 vss sky130_fd_pr__nfet_01v8 W=6.65 L=0.15 nf=4 ad=0.964 as=1.45 pd=7.81 ps=11.7 ; as XEpu44
XLiu44 iux44 vdd mid vss sky130_fd_pr__nfet_01v8 W=2.215 L=0.15 nf=2 ad=0.321 as=0.642 pd=2.79 ps=5.59 ; as XLpu44
XEiu45 vddq puc45 iux45 vss sky130_fd_pr__nfet_01v8 W=6.84 L=0.15 nf=4 ad=0.992 as=1.49 pd=8 ps=12 ; as XEpu45
XLiu45 iux45 vdd mid vss sky130_fd_pr__nfet_01v8 W=2.28 L=0.15 nf=2 ad=0.331 as=0.661 pd=2.86 ps=5.72 ; as XLpu45
XEiu46 vddq puc46 iux46 vss sky130_fd_pr__nfet_01v8 W=7.04 L=0.15 nf=4 ad=1.02 as=1.53 pd=8.2 ps=12.3 ; as XEpu46
XLiu46 iux46 vdd mid vss sky130_fd_pr__nfet_01v8 W=2.345 L=0.15 nf=2 ad=0.34 as=0.68 pd=2.93 ps=5.85 ; as XLpu46
XEiu47 vddq puc47 iux47 vss sky130_fd_pr__nfet_01v8 W=7.245 L=0.15 nf=4 ad=1.05 as=1.58 pd=8.4 ps=12.6 ; as XEpu47
XLiu47 iux47 vdd mid vss sky130_fd_pr__nfet_01v8 W=2.415 L=0.15 nf=2 ad=0.35 as=0.7 pd=3 ps=5.99 ; as XLpu47
* half of trim 24, the step that mid code adds next
XEHiu vddq vdd iuxh vss sky130_fd_pr__nfet_01v8 W=1.875 L=0.15 nf=1 ad=0.544 as=0.544 pd=4.33 ps=4.33 ; half of XEpu24, held on
XLHiu iuxh vdd mid vss sky130_fd_pr__nfet_01v8 W=0.625 L=0.15 nf=1 ad=0.181 as=0.181 pd=1.83 ps=1.83 ; half of XLpu24

* Internal pull-down replica
* Every leg and enable copies the driver's pull-down, with the leg gates tied on.
XLfid0 mid vdd vss vss sky130_fd_pr__nfet_01v8 W=2.575 L=0.15 nf=3 ad=0.498 as=0.498 pd=4.59 ps=4.59 ; as XLfpd0
XLfid1 mid vdd vss vss sky130_fd_pr__nfet_01v8 W=2.455 L=0.15 nf=3 ad=0.475 as=0.475 pd=4.43 ps=4.43 ; as XLfpd1
XLfid2 mid vdd vss vss sky130_fd_pr__nfet_01v8 W=2.335 L=0.15 nf=3 ad=0.451 as=0.451 pd=4.27 ps=4.27 ; as XLfpd2
XLfid3 mid vdd vss vss sky130_fd_pr__nfet_01v8 W=2.215 L=0.15 nf=3 ad=0.428 as=0.428 pd=4.11 ps=4.11 ; as XLfpd3
XLfid4 mid vdd vss vss sky130_fd_pr__nfet_01v8 W=2.095 L=0.15 nf=3 ad=0.405 as=0.405 pd=3.95 ps=3.95 ; as XLfpd4
XLfid5 mid vdd vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; as XLfpd5
XLid0 mid vdd idx0 vss sky130_fd_pr__nfet_01v8 W=0.485 L=0.15 nf=1 ad=0.141 as=0.141 pd=1.55 ps=1.55 ; as XLpd0
XEid0 idx0 pdc0 vss vss sky130_fd_pr__nfet_01v8 W=1.46 L=0.15 nf=1 ad=0.423 as=0.423 pd=3.5 ps=3.5 ; as XEpd0
XLid1 mid vdd idx1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as XLpd1
XEid1 idx1 pdc1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as XEpd1
XLid2 mid vdd idx2 vss sky130_fd_pr__nfet_01v8 W=0.515 L=0.15 nf=1 ad=0.149 as=0.149 pd=1.61 ps=1.61 ; as XLpd2
XEid2 idx2 pdc2 vss vss sky130_fd_pr__nfet_01v8 W=1.545 L=0.15 nf=1 ad=0.448 as=0.448 pd=3.67 ps=3.67 ; as XEpd2
XLid3 mid vdd idx3 vss sky130_fd_pr__nfet_01v8 W=0.53 L=0.15 nf=1 ad=0.154 as=0.154 pd=1.64 ps=1.64 ; as XLpd3
XEid3 idx3 pdc3 vss vss sky130_fd_pr__nfet_01v8 W=1.59 L=0.15 nf=1 ad=0.461 as=0.461 pd=3.76 ps=3.76 ; as XEpd3
XLid4 mid vdd idx4 vss sky130_fd_pr__nfet_01v8 W=0.545 L=0.15 nf=1 ad=0.158 as=0.158 pd=1.67 ps=1.67 ; as XLpd4
XEid4 idx4 pdc4 vss vss sky130_fd_pr__nfet_01v8 W=1.64 L=0.15 nf=1 ad=0.476 as=0.476 pd=3.86 ps=3.86 ; as XEpd4
XLid5 mid vdd idx5 vss sky130_fd_pr__nfet_01v8 W=0.56 L=0.15 nf=1 ad=0.162 as=0.162 pd=1.7 ps=1.7 ; as XLpd5
XEid5 idx5 pdc5 vss vss sky130_fd_pr__nfet_01v8 W=1.685 L=0.15 nf=1 ad=0.489 as=0.489 pd=3.95 ps=3.95 ; as XEpd5
XLid6 mid vdd idx6 vss sky130_fd_pr__nfet_01v8 W=0.58 L=0.15 nf=1 ad=0.168 as=0.168 pd=1.74 ps=1.74 ; as XLpd6
XEid6 idx6 pdc6 vss vss sky130_fd_pr__nfet_01v8 W=1.735 L=0.15 nf=1 ad=0.503 as=0.503 pd=4.05 ps=4.05 ; as XEpd6
XLid7 mid vdd idx7 vss sky130_fd_pr__nfet_01v8 W=0.595 L=0.15 nf=1 ad=0.173 as=0.173 pd=1.77 ps=1.77 ; as XLpd7
XEid7 idx7 pdc7 vss vss sky130_fd_pr__nfet_01v8 W=1.785 L=0.15 nf=1 ad=0.518 as=0.518 pd=4.15 ps=4.15 ; as XEpd7
XLid8 mid vdd idx8 vss sky130_fd_pr__nfet_01v8 W=0.615 L=0.15 nf=1 ad=0.178 as=0.178 pd=1.81 ps=1.81 ; as XLpd8
XEid8 idx8 pdc8 vss vss sky130_fd_pr__nfet_01v8 W=1.84 L=0.15 nf=1 ad=0.534 as=0.534 pd=4.26 ps=4.26 ; as XEpd8
XLid9 mid vdd idx9 vss sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 nf=1 ad=0.183 as=0.183 pd=1.84 ps=1.84 ; as XLpd9
XEid9 idx9 pdc9 vss vss sky130_fd_pr__nfet_01v8 W=1.895 L=0.15 nf=1 ad=0.55 as=0.55 pd=4.37 ps=4.37 ; as XEpd9
XLid10 mid vdd idx10 vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; as XLpd10
XEid10 idx10 pdc10 vss vss sky130_fd_pr__nfet_01v8 W=1.95 L=0.15 nf=1 ad=0.566 as=0.566 pd=4.48 ps=4.48 ; as XEpd10
XLid11 mid vdd idx11 vss sky130_fd_pr__nfet_01v8 W=0.67 L=0.15 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92 ; as XLpd11
XEid11 idx11 pdc11 vss vss sky130_fd_pr__nfet_01v8 W=2.005 L=0.15 nf=2 ad=0.291 as=0.581 pd=2.58 ps=5.17 ; as XEpd11
XLid12 mid vdd idx12 vss sky130_fd_pr__nfet_01v8 W=0.69 L=0.15 nf=1 ad=0.2 as=0.2 pd=1.96 ps=1.96 ; as XLpd12
XEid12 idx12 pdc12 vss vss sky130_fd_pr__nfet_01v8 W=2.065 L=0.15 nf=2 ad=0.299 as=0.599 pd=2.65 ps=5.29 ; as XEpd12
XLid13 mid vdd idx13 vss sky130_fd_pr__nfet_01v8 W=0.71 L=0.15 nf=1 ad=0.206 as=0.206 pd=2 ps=2 ; as XLpd13
XEid13 idx13 pdc13 vss vss sky130_fd_pr__nfet_01v8 W=2.13 L=0.15 nf=2 ad=0.309 as=0.618 pd=2.71 ps=5.42 ; as XEpd13
XLid14 mid vdd idx14 vss sky130_fd_pr__nfet_01v8 W=0.73 L=0.15 nf=1 ad=0.212 as=0.212 pd=2.04 ps=2.04 ; as XLpd14
XEid14 idx14 pdc14 vss vss sky130_fd_pr__nfet_01v8 W=2.19 L=0.15 nf=2 ad=0.318 as=0.635 pd=2.77 ps=5.54 ; as XEpd14
XLid15 mid vdd idx15 vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08 ; as XLpd15
XEid15 idx15 pdc15 vss vss sky130_fd_pr__nfet_01v8 W=2.255 L=0.15 nf=2 ad=0.327 as=0.654 pd=2.83 ps=5.67 ; as XEpd15
XLid16 mid vdd idx16 vss sky130_fd_pr__nfet_01v8 W=0.775 L=0.15 nf=1 ad=0.225 as=0.225 pd=2.13 ps=2.13 ; as XLpd16
XEid16 idx16 pdc16 vss vss sky130_fd_pr__nfet_01v8 W=2.32 L=0.15 nf=2 ad=0.336 as=0.673 pd=2.9 ps=5.8 ; as XEpd16
XLid17 mid vdd idx17 vss sky130_fd_pr__nfet_01v8 W=0.795 L=0.15 nf=1 ad=0.231 as=0.231 pd=2.17 ps=2.17 ; as XLpd17
XEid17 idx17 pdc17 vss vss sky130_fd_pr__nfet_01v8 W=2.39 L=0.15 nf=2 ad=0.347 as=0.693 pd=2.97 ps=5.94 ; as XEpd17
XLid18 mid vdd idx18 vss sky130_fd_pr__nfet_01v8 W=0.82 L=0.15 nf=1 ad=0.238 as=0.238 pd=2.22 ps=2.22 ; as XLpd18
XEid18 idx18 pdc18 vss vss sky130_fd_pr__nfet_01v8 W=2.46 L=0.15 nf=2 ad=0.357 as=0.713 pd=3.04 ps=6.08 ; as XEpd18
XLid19 mid vdd idx19 vss sky130_fd_pr__nfet_01v8 W=0.845 L=0.15 nf=1 ad=0.245 as=0.245 pd=2.27 ps=2.27 ; as XLpd19
XEid19 idx19 pdc19 vss vss sky130_fd_pr__nfet_01v8 W=2.535 L=0.15 nf=2 ad=0.368 as=0.735 pd=3.12 ps=6.23 ; as XEpd19
XLid20 mid vdd idx20 vss sky130_fd_pr__nfet_01v8 W=0.87 L=0.15 nf=1 ad=0.252 as=0.252 pd=2.32 ps=2.32 ; as XLpd20
XEid20 idx20 pdc20 vss vss sky130_fd_pr__nfet_01v8 W=2.61 L=0.15 nf=2 ad=0.378 as=0.757 pd=3.19 ps=6.38 ; as XEpd20
XLid21 mid vdd idx21 vss sky130_fd_pr__nfet_01v8 W=0.895 L=0.15 nf=1 ad=0.26 as=0.26 pd=2.37 ps=2.37 ; as XLpd21
XEid21 idx21 pdc21 vss vss sky130_fd_pr__nfet_01v8 W=2.685 L=0.15 nf=2 ad=0.389 as=0.779 pd=3.27 ps=6.53 ; as XEpd21
XLid22 mid vdd idx22 vss sky130_fd_pr__nfet_01v8 W=0.92 L=0.15 nf=1 ad=0.267 as=0.267 pd=2.42 ps=2.42 ; as XLpd22
XEid22 idx22 pdc22 vss vss sky130_fd_pr__nfet_01v8 W=2.765 L=0.15 nf=2 ad=0.401 as=0.802 pd=3.35 ps=6.69 ; as XEpd22
XLid23 mid vdd idx23 vss sky130_fd_pr__nfet_01v8 W=0.95 L=0.15 nf=1 ad=0.276 as=0.276 pd=2.48 ps=2.48 ; as XLpd23
XEid23 idx23 pdc23 vss vss sky130_fd_pr__nfet_01v8 W=2.845 L=0.15 nf=2 ad=0.413 as=0.825 pd=3.43 ps=6.85 ; as XEpd23
XLid24 mid vdd idx24 vss sky130_fd_pr__nfet_01v8 W=0.975 L=0.15 nf=1 ad=0.283 as=0.283 pd=2.53 ps=2.53 ; as XLpd24
XEid24 idx24 pdc24 vss vss sky130_fd_pr__nfet_01v8 W=2.93 L=0.15 nf=2 ad=0.425 as=0.85 pd=3.51 ps=7.02 ; as XEpd24
XLid25 mid vdd idx25 vss sky130_fd_pr__nfet_01v8 W=1.005 L=0.15 nf=1 ad=0.291 as=0.291 pd=2.59 ps=2.59 ; as XLpd25
XEid25 idx25 pdc25 vss vss sky130_fd_pr__nfet_01v8 W=3.015 L=0.15 nf=2 ad=0.437 as=0.874 pd=3.6 ps=7.19 ; as XEpd25
XLid26 mid vdd idx26 vss sky130_fd_pr__nfet_01v8 W=1.035 L=0.15 nf=1 ad=0.3 as=0.3 pd=2.65 ps=2.65 ; as XLpd26
XEid26 idx26 pdc26 vss vss sky130_fd_pr__nfet_01v8 W=3.105 L=0.15 nf=2 ad=0.45 as=0.9 pd=3.69 ps=7.37 ; as XEpd26
XLid27 mid vdd idx27 vss sky130_fd_pr__nfet_01v8 W=1.065 L=0.15 nf=1 ad=0.309 as=0.309 pd=2.71 ps=2.71 ; as XLpd27
XEid27 idx27 pdc27 vss vss sky130_fd_pr__nfet_01v8 W=3.195 L=0.15 nf=2 ad=0.463 as=0.927 pd=3.78 ps=7.55 ; as XEpd27
XLid28 mid vdd idx28 vss sky130_fd_pr__nfet_01v8 W=1.095 L=0.15 nf=1 ad=0.318 as=0.318 pd=2.77 ps=2.77 ; as XLpd28
XEid28 idx28 pdc28 vss vss sky130_fd_pr__nfet_01v8 W=3.29 L=0.15 nf=2 ad=0.477 as=0.954 pd=3.87 ps=7.74 ; as XEpd28
XLid29 mid vdd idx29 vss sky130_fd_pr__nfet_01v8 W=1.13 L=0.15 nf=1 ad=0.328 as=0.328 pd=2.84 ps=2.84 ; as XLpd29
XEid29 idx29 pdc29 vss vss sky130_fd_pr__nfet_01v8 W=3.39 L=0.15 nf=2 ad=0.492 as=0.983 pd=3.97 ps=7.94 ; as XEpd29
XLid30 mid vdd idx30 vss sky130_fd_pr__nfet_01v8 W=1.165 L=0.15 nf=1 ad=0.338 as=0.338 pd=2.91 ps=2.91 ; as XLpd30
XEid30 idx30 pdc30 vss vss sky130_fd_pr__nfet_01v8 W=3.49 L=0.15 nf=2 ad=0.506 as=1.01 pd=4.07 ps=8.14 ; as XEpd30
XLid31 mid vdd idx31 vss sky130_fd_pr__nfet_01v8 W=1.195 L=0.15 nf=1 ad=0.347 as=0.347 pd=2.97 ps=2.97 ; as XLpd31
XEid31 idx31 pdc31 vss vss sky130_fd_pr__nfet_01v8 W=3.59 L=0.15 nf=2 ad=0.521 as=1.04 pd=4.17 ps=8.34 ; as XEpd31
XLid32 mid vdd idx32 vss sky130_fd_pr__nfet_01v8 W=1.23 L=0.15 nf=1 ad=0.357 as=0.357 pd=3.04 ps=3.04 ; as XLpd32
XEid32 idx32 pdc32 vss vss sky130_fd_pr__nfet_01v8 W=3.695 L=0.15 nf=2 ad=0.536 as=1.07 pd=4.28 ps=8.55 ; as XEpd32
XLid33 mid vdd idx33 vss sky130_fd_pr__nfet_01v8 W=1.27 L=0.15 nf=1 ad=0.368 as=0.368 pd=3.12 ps=3.12 ; as XLpd33
XEid33 idx33 pdc33 vss vss sky130_fd_pr__nfet_01v8 W=3.805 L=0.15 nf=2 ad=0.552 as=1.1 pd=4.38 ps=8.77 ; as XEpd33
XLid34 mid vdd idx34 vss sky130_fd_pr__nfet_01v8 W=1.305 L=0.15 nf=1 ad=0.378 as=0.378 pd=3.19 ps=3.19 ; as XLpd34
XEid34 idx34 pdc34 vss vss sky130_fd_pr__nfet_01v8 W=3.92 L=0.15 nf=2 ad=0.568 as=1.14 pd=4.5 ps=9 ; as XEpd34
XLid35 mid vdd idx35 vss sky130_fd_pr__nfet_01v8 W=1.345 L=0.15 nf=1 ad=0.39 as=0.39 pd=3.27 ps=3.27 ; as XLpd35
XEid35 idx35 pdc35 vss vss sky130_fd_pr__nfet_01v8 W=4.035 L=0.15 nf=3 ad=0.78 as=0.78 pd=6.54 ps=6.54 ; as XEpd35
XLid36 mid vdd idx36 vss sky130_fd_pr__nfet_01v8 W=1.385 L=0.15 nf=1 ad=0.402 as=0.402 pd=3.35 ps=3.35 ; as XLpd36
XEid36 idx36 pdc36 vss vss sky130_fd_pr__nfet_01v8 W=4.15 L=0.15 nf=3 ad=0.802 as=0.802 pd=6.69 ps=6.69 ; as XEpd36
XLid37 mid vdd idx37 vss sky130_fd_pr__nfet_01v8 W=1.425 L=0.15 nf=1 ad=0.413 as=0.413 pd=3.43 ps=3.43 ; as XLpd37
XEid37 idx37 pdc37 vss vss sky130_fd_pr__nfet_01v8 W=4.275 L=0.15 nf=3 ad=0.827 as=0.827 pd=6.86 ps=6.86 ; as XEpd37
XLid38 mid vdd idx38 vss sky130_fd_pr__nfet_01v8 W=1.465 L=0.15 nf=1 ad=0.425 as=0.425 pd=3.51 ps=3.51 ; as XLpd38
XEid38 idx38 pdc38 vss vss sky130_fd_pr__nfet_01v8 W=4.4 L=0.15 nf=3 ad=0.851 as=0.851 pd=7.03 ps=7.03 ; as XEpd38
XLid39 mid vdd idx39 vss sky130_fd_pr__nfet_01v8 W=1.51 L=0.15 nf=1 ad=0.438 as=0.438 pd=3.6 ps=3.6 ; as XLpd39
XEid39 idx39 pdc39 vss vss sky130_fd_pr__nfet_01v8 W=4.53 L=0.15 nf=3 ad=0.876 as=0.876 pd=7.2 ps=7.2 ; as XEpd39
XLid40 mid vdd idx40 vss sky130_fd_pr__nfet_01v8 W=1.555 L=0.15 nf=1 ad=0.451 as=0.451 pd=3.69 ps=3.69 ; as XLpd40
XEid40 idx40 pdc40 vss vss sky130_fd_pr__nfet_01v8 W=4.665 L=0.15 nf=3 ad=0.902 as=0.902 pd=7.38 ps=7.38 ; as XEpd40
XLid41 mid vdd idx41 vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; as XLpd41
XEid41 idx41 pdc41 vss vss sky130_fd_pr__nfet_01v8 W=4.8 L=0.15 nf=3 ad=0.928 as=0.928 pd=7.56 ps=7.56 ; as XEpd41
XLid42 mid vdd idx42 vss sky130_fd_pr__nfet_01v8 W=1.65 L=0.15 nf=1 ad=0.478 as=0.478 pd=3.88 ps=3.88 ; as XLpd42
XEid42 idx42 pdc42 vss vss sky130_fd_pr__nfet_01v8 W=4.945 L=0.15 nf=3 ad=0.956 as=0.956 pd=7.75 ps=7.75 ; as XEpd42
XLid43 mid vdd idx43 vss sky130_fd_pr__nfet_01v8 W=1.695 L=0.15 nf=1 ad=0.492 as=0.492 pd=3.97 ps=3.97 ; as XLpd43
XEid43 idx43 pdc43 vss vss sky130_fd_pr__nfet_01v8 W=5.09 L=0.15 nf=3 ad=0.984 as=0.984 pd=7.95 ps=7.95 ; as XEpd43
XLid44 mid vdd idx44 vss sky130_fd_pr__nfet_01v8 W=1.745 L=0.15 nf=1 ad=0.506 as=0.506 pd=4.07 ps=4.07 ; as XLpd44
XEid44 idx44 pdc44 vss vss sky130_fd_pr__nfet_01v8 W=5.24 L=0.15 nf=3 ad=1.01 as=1.01 pd=8.15 ps=8.15 ; as XEpd44
XLid45 mid vdd idx45 vss sky130_fd_pr__nfet_01v8 W=1.8 L=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; as XLpd45
XEid45 idx45 pdc45 vss vss sky130_fd_pr__nfet_01v8 W=5.395 L=0.15 nf=3 ad=1.04 as=1.04 pd=8.35 ps=8.35 ; as XEpd45
XLid46 mid vdd idx46 vss sky130_fd_pr__nfet_01v8 W=1.85 L=0.15 nf=1 ad=0.536 as=0.536 pd=4.28 ps=4.28 ; as XLpd46
XEid46 idx46 pdc46 vss vss sky130_fd_pr__nfet_01v8 W=5.555 L=0.15 nf=3 ad=1.07 as=1.07 pd=8.57 ps=8.57 ; as XEpd46
XLid47 mid vdd idx47 vss sky130_fd_pr__nfet_01v8 W=1.905 L=0.15 nf=1 ad=0.552 as=0.552 pd=4.39 ps=4.39 ; as XLpd47
XEid47 idx47 pdc47 vss vss sky130_fd_pr__nfet_01v8 W=5.715 L=0.15 nf=3 ad=1.1 as=1.1 pd=8.78 ps=8.78 ; as XEpd47
* half of trim 24, the step that mid code adds next
XLHid mid vdd idxh vss sky130_fd_pr__nfet_01v8 W=0.49 L=0.15 nf=1 ad=0.142 as=0.142 pd=1.56 ps=1.56 ; half of XLpd24
XEHid idxh vdd vss vss sky130_fd_pr__nfet_01v8 W=1.465 L=0.15 nf=1 ad=0.425 as=0.425 pd=3.51 ps=3.51 ; half of XEpd24, held on

* Replica buses
* Each replica's legs meet on a bus about 60 um long, as on the driver (wire estimate)
Czq zq vss 8f
Cmid mid vss 8f

* VDDQ/2 divider
* Two equal 1.41 um wide poly devices, so their heads cancel in the ratio. 20 um long gives
* about 5.3 kohm each, 47 uA from VDDQ, and 28 um2 each for matching.
XRdt vddq half vss sky130_fd_pr__res_high_po_1p41 l=20
XRdb half vss vss sky130_fd_pr__res_high_po_1p41 l=20
* 20 x 20 um MIM, about 0.8 pF, takes the sampler's kickback
XCd half vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* Select and swap control
XSIp selb sel vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives four switch gates
XSIn selb sel vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the PMOS
XWIp swapb swap vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives eight switch gates
XWIn swapb swap vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the PMOS

* Node select
* Below 0.3 V only the NMOS conducts. 2 um gives about 0.5 kohm, so the sampler's input and its 0.8 pF settle within a few nanoseconds.
XNzn sense selb zq vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ZQ pin at sel low
XNzp sense sel zq vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as the NMOS
XNmn sense sel mid vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; internal node at sel high
XNmp sense selb mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as the NMOS
* wire estimate, 40 um to the swap
Csense sense vss 4f

* Divider select
* The divider passes a copy of the node select, one pair held on and one held off, so that
* both sampler inputs see the same switch resistance and junctions behind them.
XRon reference vdd half vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XNzn, held on
XRop reference vss half vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XNzp, held on
XRfn reference vss half vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XNmn, held off
XRfp reference vdd half vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XNmp, held off
* wire estimate, 40 um to the swap, as on sense
Creference reference vss 4f

* Input swap
* Four equal switches, so both sampler inputs see the same switch whether swapped or not.
XWan inp swapb sense vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; node to inp, straight
XWap inp swap sense vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as the NMOS
XWbn inn swapb reference vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider to inn, straight
XWbp inn swap reference vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as the NMOS
XWcn inp swap reference vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider to inp, swapped
XWcp inp swapb reference vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as the NMOS
XWdn inn swap sense vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; node to inn, swapped
XWdp inn swapb sense vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as the NMOS

* Comparator
Xsampler inp inn clk q qb vdd vss heiss_sampler
* 20 x 20 um MIM on each input, about 0.8 pF, holds the kickback in common mode.
* The kickback still moves each input by a few millivolts at the decision, so any
* difference between the two source paths shows as a trip shift that the swap keeps.
XCp inp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCn inn vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* Output buffer
XQ1p qd q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light load on the latch
XQ1n qd q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the PMOS
XQ2p cmp qd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the logic's wire
XQ2n cmp qd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the PMOS
* qb carries the same first stage, so the latch sees equal loads
XQBp qbd qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XQ1p
XQBn qbd qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XQ1n

.ends
