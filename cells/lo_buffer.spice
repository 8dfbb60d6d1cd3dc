.subckt lo_buffer lo nand_prev nand_next nand_out g vdd vss
* INPUT AND NEXT NEIGHBOUR
xenable_na enable_b lo enable_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_nb enable_mid nand_next vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_pa enable_b lo vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_pb enable_b nand_next vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase_n phase enable_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xphase_p phase enable_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* GATING NAND
xgate_na nand_out nand_prev gate_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate_nb gate_mid phase vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate_pa nand_out nand_prev vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_pb nand_out phase vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
* DRIVER CHAIN
xdrive1_n drive1 nand_out vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38
xdrive1_p drive1 nand_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive2_n drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xdrive2_p drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=9 nf=3 ad=2.61 as=2.61 pd=19.74 ps=19.74
xdrive3_n g drive2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xdrive3_p g drive2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
.ends
