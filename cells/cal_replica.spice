.subckt cal_replica chg dis t0 t1 t2 t3 t4 vrep vth vdd vss

* CHARGE SWITCH
* gate driver
xmci chgb chg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpi chgb chg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 170 ohm, 0.4% of R_rep, on the vdd side so that its drive does not fall as vrep rises
xmpc rtop chgb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* R_REP
* two parallel strings of ten R_FI units, 5 units, for 2.00 us near trim code 13
xra1 rtop ra1 vss sky130_fd_pr__res_high_po w=1.41 l=38
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xra4 ra3 ra4 vss sky130_fd_pr__res_high_po w=1.41 l=38
xra5 ra4 ra5 vss sky130_fd_pr__res_high_po w=1.41 l=38
xra6 ra5 ra6 vss sky130_fd_pr__res_high_po w=1.41 l=38
xra7 ra6 ra7 vss sky130_fd_pr__res_high_po w=1.41 l=38
xra8 ra7 ra8 vss sky130_fd_pr__res_high_po w=1.41 l=38
xra9 ra8 ra9 vss sky130_fd_pr__res_high_po w=1.41 l=38
xra10 ra9 vrep vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb1 rtop rb1 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb10 rb9 vrep vss sky130_fd_pr__res_high_po w=1.41 l=38

* DISCHARGE SWITCH
* about 200 ohm against 64 pF, settled in 16 cycles
xmd vrep dis vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* C_REP FIXED 27 CU
* one eleventh of the node's fixed part, with the amplifier's C_in counted in it
xcf1 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf2 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf3 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf4 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf5 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf6 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf7 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf8 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf9 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf10 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf11 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf12 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf13 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf14 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf15 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf16 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf17 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf18 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf19 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf20 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf21 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf22 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf23 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf24 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf25 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf26 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcf27 vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* C_REP TRIM BITS
* switch width 1 um a unit keeps R_on C equal over the bits
* bit 0, 1 CU
xcb0_1 vrep bot0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xms0 bot0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1, 2 CU
xcb1_1 vrep bot1 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb1_2 vrep bot1 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xms1 bot1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2, 4 CU
xcb2_1 vrep bot2 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb2_2 vrep bot2 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb2_3 vrep bot2 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb2_4 vrep bot2 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xms2 bot2 t2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* bit 3, 8 CU
xcb3_1 vrep bot3 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb3_2 vrep bot3 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb3_3 vrep bot3 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb3_4 vrep bot3 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb3_5 vrep bot3 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb3_6 vrep bot3 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb3_7 vrep bot3 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb3_8 vrep bot3 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xms3 bot3 t3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* bit 4, 16 CU
xcb4_1 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_2 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_3 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_4 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_5 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_6 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_7 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_8 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_9 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_10 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_11 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_12 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_13 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_14 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_15 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcb4_16 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xms4 bot4 t4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* THRESHOLD 12/19 VDD
* 19 units of two parallel 10.8 kOhm resistors, 17.6 uA
xrt1a vdd d1 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt1b vdd d1 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt2a d1 d2 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt2b d1 d2 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt3a d2 d3 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt3b d2 d3 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt4a d3 d4 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt4b d3 d4 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt5a d4 d5 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt5b d4 d5 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt6a d5 d6 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt6b d5 d6 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt7a d6 vth vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt7b d6 vth vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt8a vth e1 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt8b vth e1 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt9a e1 e2 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt9b e1 e2 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt10a e2 e3 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt10b e2 e3 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt11a e3 e4 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt11b e3 e4 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt12a e4 e5 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt12b e4 e5 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt13a e5 e6 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt13b e5 e6 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt14a e6 e7 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt14b e6 e7 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt15a e7 e8 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt15b e7 e8 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt16a e8 e9 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt16b e8 e9 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt17a e9 e10 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt17b e9 e10 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt18a e10 e11 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt18b e10 e11 vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt19a e11 vss vss sky130_fd_pr__res_high_po w=1.41 l=45.6
xrt19b e11 vss vss sky130_fd_pr__res_high_po w=1.41 l=45.6
* 32 units of 0.93 pF, near the C_rep load, so that comparator kickback is common mode
* 0.7 us time constant, settled before the first strobe
xcth1 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth2 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth3 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth4 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth5 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth6 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth7 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth8 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth9 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth10 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth11 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth12 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth13 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth14 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth15 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth16 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth17 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth18 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth19 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth20 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth21 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth22 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth23 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth24 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth25 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth26 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth27 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth28 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth29 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth30 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth31 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xcth32 vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
.ends
