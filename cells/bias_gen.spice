.subckt bias_gen vdd vss ib_i ib_q vcm

* CONSTANT-GM CORE
xpdiode pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpmirror nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xndiode nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnwide pb nb ns vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xrs ns vss vss sky130_fd_pr__res_high_po w=1.41 l=15 ; about 3.7 kOhm

* START-UP
* The sense releases only near the normal nb. A stronger sense let the core rest near 1 uA at ss_cold.
xstpull st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstsense st nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstkick pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CURRENT OUTPUTS
* 40 uA each at tt
xsinki ib_i nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xsinkq ib_q nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* VCM DIVIDER
* one quarter of vdd for the switches' overdrive, about 4.5 uA
xrvcm1 vdd vm1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrvcm2 vm1 vm2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrvcm3 vm2 vcm vss sky130_fd_pr__res_high_po w=0.35 l=100
xrvcm4 vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
