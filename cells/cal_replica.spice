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
xcf vrep vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 m=27 mult=27

* C_REP TRIM BITS
* switch width 1 um a unit keeps R_on C equal over the bits
* bit 0, 1 CU
xcb0 vrep bot0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xms0 bot0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1, 2 CU
xcb1 vrep bot1 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 m=2 mult=2
xms1 bot1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2, 4 CU
xcb2 vrep bot2 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 m=4 mult=4
xms2 bot2 t2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* bit 3, 8 CU
xcb3 vrep bot3 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 m=8 mult=8
xms3 bot3 t3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* bit 4, 16 CU
xcb4 vrep bot4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 m=16 mult=16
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
xcth vth vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 m=32 mult=32
.ends
