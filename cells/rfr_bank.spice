.subckt rfr_bank node out c0 c1 c2 c3 vdd vss

* BASE
* 7.7 kOhm at code 15. With the lead on R_FI the node keeps its damping without the
* B sin(phi) that this bank once absorbed, so the bank only holds the node's real part
* against the growth of G_FI with the code.
xrb node out vss sky130_fd_pr__res_high_po w=1.41 l=31.9

* CODE BITS
* Units of about 129 kOhm (7.75 uS) are switched in by the inverted code, so that G_FR falls
* by about 1/(1 + A) of the 110 uS that each code adds to G_FI.
xr00 node a0 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr10 node a1 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr11 node a1 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr20 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr21 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr22 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr23 node a2 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr30 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr31 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr32 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr33 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr34 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr35 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr36 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=553
xr37 node a3 vss sky130_fd_pr__res_high_po w=1.41 l=553
xs0 a0 cb0 out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 a1 cb1 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 a2 cb2 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 a3 cb3 out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* CODE INVERTERS
xin0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip0 cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xin1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip1 cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xin2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip2 cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xin3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip3 cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends rfr_bank
