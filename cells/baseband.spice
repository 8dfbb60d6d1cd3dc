.include cl_bank.spice
.include bb_amp.spice
.include rfi_bank.spice
.include rfr_bank.spice

.subckt baseband n0 n1 n2 n3 t0 t1 t2 t3 t4 if0 if1 if2 if3
+ i_outp i_outn q_outp q_outn i_fbp i_fbn q_fbp q_fbn vcm ib_i ib_q hold vdd_i vdd_q vss

* NODE CAPACITANCE
xcl0 n0 t0 t1 t2 t3 t4 vss cl_bank
xcl1 n1 t0 t1 t2 t3 t4 vss cl_bank
xcl2 n2 t0 t1 t2 t3 t4 vss cl_bank
xcl3 n3 t0 t1 t2 t3 t4 vss cl_bank

* AMPLIFIERS
* The Q amplifier's outputs are crossed at the pins, so that i_out + j q_out rotates
* positively for a tone above the LO. The banks sit on the feedback nets, which the top
* level ties to the outputs and the loop bench opens with its probes.
xampi n0 n2 i_outp i_outn i_fbp i_fbn vcm ib_i hold vdd_i vss bb_amp
xampq n1 n3 q_outn q_outp q_fbn q_fbp vcm ib_q hold vdd_q vss bb_amp

* CODE INVERTERS
* one set for the four R_FR banks
xin0 ifb0 if0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip0 ifb0 if0 vdd_i vdd_i sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xin1 ifb1 if1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip1 ifb1 if1 vdd_i vdd_i sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xin2 ifb2 if2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip2 ifb2 if2 vdd_i vdd_i sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xin3 ifb3 if3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip3 ifb3 if3 vdd_i vdd_i sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18

* OWN-PATH FEEDBACK
xfr0 n0 i_fbp ifb0 ifb1 ifb2 ifb3 t0 t1 t2 t3 t4 vss rfr_bank
xfr2 n2 i_fbn ifb0 ifb1 ifb2 ifb3 t0 t1 t2 t3 t4 vss rfr_bank
xfr1 n1 q_fbn ifb0 ifb1 ifb2 ifb3 t0 t1 t2 t3 t4 vss rfr_bank
xfr3 n3 q_fbp ifb0 ifb1 ifb2 ifb3 t0 t1 t2 t3 t4 vss rfr_bank

* CROSS FEEDBACK
xfi0 n0 q_fbp if0 if1 if2 if3 vss rfi_bank
xfi2 n2 q_fbn if0 if1 if2 if3 vss rfi_bank
xfi1 n1 i_fbp if0 if1 if2 if3 vss rfi_bank
xfi3 n3 i_fbn if0 if1 if2 if3 vss rfi_bank

* WIRE LOAD ESTIMATES
* star from the core to four banks and an amplifier input
cw_n0 n0 vss 300f
cw_n1 n1 vss 300f
cw_n2 n2 vss 300f
cw_n3 n3 vss 300f
* amplifier outputs to the banks of both paths and the pins
cw_oip i_fbp vss 150f
cw_oin i_fbn vss 150f
cw_oqp q_fbp vss 150f
cw_oqn q_fbn vss 150f
* inverted code to the four R_FR banks
cw_ifb0 ifb0 vss 100f
cw_ifb1 ifb1 vss 100f
cw_ifb2 ifb2 vss 100f
cw_ifb3 ifb3 vss 100f
.ends baseband
