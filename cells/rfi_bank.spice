.subckt rfi_bank node out c0 c1 c2 c3 vss

* BASE
* five units always in circuit set the lowest IF
xrb0 node out vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb1 node out vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb2 node out vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb3 node out vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb4 node out vss sky130_fd_pr__res_high_po w=1.41 l=38

* CODE BITS
* 16 um of switch a unit keeps the switch under 1% of its branch
xr00 node a0 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr10 node a1 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr11 node a1 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr20 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr21 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr22 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr23 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr30 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr31 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr32 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr33 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr34 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr35 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr36 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xr37 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xs0 a0 c0 out vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xs1 a1 c1 out vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xs2 a2 c2 out vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs3 a3 c3 out vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
.ends rfi_bank
