.include cl_bank.spice
.include bb_amp.spice
.include rfi_bank.spice
.include rfr_bank.spice

.subckt baseband n0 n1 n2 n3 t0 t1 t2 t3 t4 if0 if1 if2 if3
+ i_outp i_outn q_outp q_outn i_fbp i_fbn q_fbp q_fbn vcm ib_i ib_q vdd_i vdd_q vss

* NODE CAPACITANCE
xcl0 n0 t0 t1 t2 t3 t4 vss cl_bank
xcl1 n1 t0 t1 t2 t3 t4 vss cl_bank
xcl2 n2 t0 t1 t2 t3 t4 vss cl_bank
xcl3 n3 t0 t1 t2 t3 t4 vss cl_bank

* AMPLIFIERS
* The Q amplifier's outputs are crossed at the pins, so that i_out + j q_out rotates
* positively for a tone above the LO. The banks sit on the feedback nets, which the top
* level ties to the outputs and the loop bench opens with its probes.
xampi n0 n2 i_outp i_outn i_fbp i_fbn vcm ib_i vdd_i vss bb_amp
xampq n1 n3 q_outn q_outp q_fbn q_fbp vcm ib_q vdd_q vss bb_amp

* OWN-PATH FEEDBACK
xfr0 n0 i_fbp if0 if1 if2 if3 vdd_i vss rfr_bank
xfr2 n2 i_fbn if0 if1 if2 if3 vdd_i vss rfr_bank
xfr1 n1 q_fbn if0 if1 if2 if3 vdd_q vss rfr_bank
xfr3 n3 q_fbp if0 if1 if2 if3 vdd_q vss rfr_bank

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
.ends baseband
