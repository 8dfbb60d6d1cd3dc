.subckt switch_quad rf g0 g1 g2 g3 n0 n1 n2 n3 vss
* SWITCHES
* 24 fingers of 4 um
xm0 rf g0 n0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
xm1 rf g1 n1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
xm2 rf g2 n2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
xm3 rf g3 n3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
.ends
