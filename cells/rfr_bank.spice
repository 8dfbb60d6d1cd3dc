.subckt rfr_bank node out cb0 cb1 cb2 cb3 t0 t1 t2 t3 t4 vss

* BASE
* With the lead on R_FI the node keeps its damping without the B sin(phi) that this bank once
* absorbed, so the bank only holds the node's real part against the growth of G_FI with the code.
* The base and the trim share together make 7.7 kOhm at code 15 and trim 13.
xrb node out vss sky130_fd_pr__res_high_po w=1.41 l=47.5

* CODE BITS
* Units of about 129 kOhm (7.75 uS) are switched in by the inverted code cb, so that G_FR falls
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

* TRIM SHARE
* The antenna's share of the node's damping, 1/(4 (R_S + R_sw)), does not follow the trim, while C_T
* does, so the band narrows where the resistors are low and the trim code high. 3.3 uS a trim LSB,
* switched by the trim code itself, holds half of that; the other half is left to the process,
* since R_sw and the amplifier's lag move the other way at ss_cold and ff_hot.
xrt0 node e0 vss sky130_fd_pr__res_high_po w=1.41 l=1300
xrt1 node e1 vss sky130_fd_pr__res_high_po w=1.41 l=649
xrt2 node e2 vss sky130_fd_pr__res_high_po w=1.41 l=324
xrt3 node e3 vss sky130_fd_pr__res_high_po w=1.41 l=161.5
xrt4 node e4 vss sky130_fd_pr__res_high_po w=1.41 l=80
xst0 e0 t0 out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst1 e1 t1 out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst2 e2 t2 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst3 e3 t3 out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst4 e4 t4 out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends rfr_bank
