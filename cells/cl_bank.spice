.subckt cl_bank node t0 t1 t2 t3 t4 vss

* FIXED PART
* 289 units plus the amplifier's C_in give 0.68 of the nominal 487 pF
xcf node vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 m=289 mult=289

* TRIM BITS
* LSB of 11 units, 2.5% of the nominal node, so that the replica at one eleventh trims in whole units
* bottom-plate switches of 6 um a unit, 0.7 ohm on the MSB
xc0 node b0 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 m=11 mult=11
xc1 node b1 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 m=22 mult=22
xc2 node b2 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 m=44 mult=44
xc3 node b3 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 m=88 mult=88
xc4 node b4 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 m=176 mult=176
xs0 b0 t0 vss vss sky130_fd_pr__nfet_01v8 w=66 l=0.15 nf=2 ad=9.57 as=19.14 pd=66.58 ps=133.16
xs1 b1 t1 vss vss sky130_fd_pr__nfet_01v8 w=132 l=0.15 nf=4 ad=19.14 as=28.71 pd=133.16 ps=199.74
xs2 b2 t2 vss vss sky130_fd_pr__nfet_01v8 w=264 l=0.15 nf=8 ad=38.28 as=47.85 pd=266.32 ps=332.9
xs3 b3 t3 vss vss sky130_fd_pr__nfet_01v8 w=528 l=0.15 nf=16 ad=76.56 as=86.13 pd=532.64 ps=599.22
xs4 b4 t4 vss vss sky130_fd_pr__nfet_01v8 w=1056 l=0.15 nf=32 ad=153.12 as=162.69 pd=1065.28 ps=1131.86
.ends cl_bank
