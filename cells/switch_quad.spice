.subckt switch_quad rf g0 g1 g2 g3 n0 n1 n2 n3 vss
* SWITCHES
* 24 fingers of 4 um, rf on the 12 inner drains
* junctions of shared diffusions: int((nf+1)/2) drains and int((nf+2)/2) sources, each W/nf by 0.29 um
xm0 rf g0 n0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xm1 rf g1 n1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xm2 rf g2 n2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xm3 rf g3 n3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
.ends
