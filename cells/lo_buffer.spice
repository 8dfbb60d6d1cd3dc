.subckt lo_buffer lo nand_prev nand_next nand_out g vdd vss
* junctions of shared diffusions: int((nf+1)/2) drains and int((nf+2)/2) sources, each W/nf by 0.29 um
* INPUT AND NEXT NEIGHBOUR
xenable_na enable_b lo enable_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_nb enable_mid nand_next vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_pa enable_b lo vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_pb enable_b nand_next vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; guard only
xphase_n phase enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xphase_p phase enable_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* GATING NAND
xgate_na nand_out nand_prev gate_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=4.95 ad=1.4355 as=1.4355 pd=10.48 ps=10.48 ; gating delay
xgate_nb gate_mid phase vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4.95 ad=1.4355 as=1.4355 pd=10.48 ps=10.48 ; gating delay
xgate_pa nand_out nand_prev vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; guard only
xgate_pb nand_out phase vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; ring rise starts both paths
* DRIVER CHAIN
xdrive1_n drive1 nand_out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.185 ad=0.6337 as=0.6337 pd=4.95 ps=4.95 ; gap trim, 2 to 3 ps per 0.1 um
xdrive1_p drive1 nand_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fast rise path
xdrive2_n drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.3 nf=2 ad=0.9135 as=1.827 pd=6.88 ps=13.76
xdrive2_p drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12.45 nf=3 ad=2.407 as=2.407 pd=17.76 ps=17.76 ; weak pull-up, late gate fall
xdrive3_n g drive2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16.5 nf=3 ad=3.19 as=3.19 pd=23.16 ps=23.16 ; edges under 60 ps at ss, 85 C
xdrive3_p g drive2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=47.5 nf=10 ad=6.8875 as=8.265 pd=50.4 ps=60.48 ; edges under 60 ps at ss, 85 C
.ends
