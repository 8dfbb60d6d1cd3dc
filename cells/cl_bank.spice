.subckt cl_bank node t0 t1 t2 t3 t4 vss

* FIXED PART
* 304 units plus the amplifier's 14 units of C_in give 0.72 of the nominal 413 pF
xcf node vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 mult=304 m=304

* TRIM BITS
* bottom-plate switches, about 0.8 ohm on the MSB and scaled with the bit
xc0 node b0 sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 mult=10 m=10
xc1 node b1 sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 mult=20 m=20
xc2 node b2 sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 mult=40 m=40
xc3 node b3 sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 mult=80 m=80
xc4 node b4 sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 mult=160 m=160
xs0 b0 t0 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=2 ad=17.4 as=17.4 pd=121.2 ps=121.2
xs1 b1 t1 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=4 ad=34.8 as=34.8 pd=242.3 ps=242.3
xs2 b2 t2 vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=8 ad=69.6 as=69.6 pd=484.6 ps=484.6
xs3 b3 t3 vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=16 ad=139.2 as=139.2 pd=969.3 ps=969.3
xs4 b4 t4 vss vss sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=32 ad=278.4 as=278.4 pd=1938.6 ps=1938.6
.ends cl_bank
