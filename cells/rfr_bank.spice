.subckt rfr_bank node out c0 c1 c2 c3 vss

* BASE
* 4.2 kOhm sets the node's real part, traded between S11 at ss_cold, where
* the resistors are high and the amplifier lags most, and image rejection at ff_hot
xrb node out vss sky130_fd_pr__res_high_po w=1.41 l=17

* CODE BITS
* long units of about 120 kOhm add conductance with the code to absorb the amplifier's lag at the higher IFs
xr00 node a0 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr10 node a1 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr11 node a1 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr20 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr21 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr22 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr23 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr30 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr31 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr32 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr33 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr34 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr35 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr36 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=518
xr37 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=518
xs0 a0 c0 out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 a1 c1 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 a2 c2 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 a3 c3 out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends rfr_bank
