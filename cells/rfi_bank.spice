.subckt rfi_bank node out c0 c1 c2 c3 vss

* Each unit has 0.29 pF across it as a phase lead. R C near 2.6 ns cancels the drawn amplifier's
* closed-loop lag in the cross current, and poly R times MIM C follows that lag over the corners
* (1.25 and 0.79 of tt against 1.27 and 0.81 on the schematic). Units that share both nodes share
* one MIM instance, with mult equal to m so that the group keeps its own mismatch.

* BASE
* 4.5 units always in circuit set the lowest IF. The half unit takes 0.25 MHz off every code,
* which is about the offset that the port's reactance and the amplifier's high-pass leave on the centres
xrb0 node out vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb1 node out vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb2 node out vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb3 node out vss sky130_fd_pr__res_high_po w=1.41 l=38
xcb node out sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 m=4 mult=4
xrh0 node h vss sky130_fd_pr__res_high_po w=1.41 l=38
xch0 node h sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
xrh1 h out vss sky130_fd_pr__res_high_po w=1.41 l=38
xch1 h out sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8

* CODE BITS
* 16 um of switch a unit keeps the switch under 1% of its branch
xr00 node a0 vss sky130_fd_pr__res_high_po w=1.41 l=38
xc0 node a0 sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8
xr10 node a1 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr11 node a1 vss sky130_fd_pr__res_high_po w=1.41 l=38
xc1 node a1 sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 m=2 mult=2
xr20 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr21 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr22 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr23 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xc2 node a2 sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 m=4 mult=4
xr30 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr31 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr32 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr33 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr34 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr35 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr36 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr37 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xc3 node a3 sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 m=8 mult=8
xs0 a0 c0 out vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xs1 a1 c1 out vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xs2 a2 c2 out vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3 a3 c3 out vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
.ends rfi_bank
