.include mixer_core.spice
.include cl_bank.spice
.include bb_amp.spice
.include rfi_bank.spice
.include rfr_bank.spice
.include bias_gen.spice
.include cal_replica.spice
.include strongarm.spice

.subckt robin_quad rf_in lo0 lo1 lo2 lo3 if0 if1 if2 if3 t0 t1 t2 t3 t4
+ cal_chg cal_dis cal_strobe cal_cmp i_outp i_outn q_outp q_outn vdd vss

* MIXER CORE
xmix rf_in lo0 lo1 lo2 lo3 n0 n1 n2 n3 vdd vss mixer_core

* NODE CAPACITANCE
xcl0 n0 t0 t1 t2 t3 t4 vss cl_bank
xcl1 n1 t0 t1 t2 t3 t4 vss cl_bank
xcl2 n2 t0 t1 t2 t3 t4 vss cl_bank
xcl3 n3 t0 t1 t2 t3 t4 vss cl_bank

* BASEBAND AMPLIFIERS
* the Q amplifier's outputs are crossed at the pins, so that i_out + j q_out
* rotates positively for a tone above the LO
xampi n0 n2 i_outp i_outn i_outp i_outn vcm ib_i vdd vss bb_amp
xampq n1 n3 q_outn q_outp q_outn q_outp vcm ib_q vdd vss bb_amp

* OWN-PATH FEEDBACK
xfr0 n0 i_outp if0 if1 if2 if3 vss rfr_bank
xfr2 n2 i_outn if0 if1 if2 if3 vss rfr_bank
xfr1 n1 q_outn if0 if1 if2 if3 vss rfr_bank
xfr3 n3 q_outp if0 if1 if2 if3 vss rfr_bank

* CROSS FEEDBACK
xfi0 n0 q_outp if0 if1 if2 if3 vss rfi_bank
xfi2 n2 q_outn if0 if1 if2 if3 vss rfi_bank
xfi1 n1 i_outp if0 if1 if2 if3 vss rfi_bank
xfi3 n3 i_outn if0 if1 if2 if3 vss rfi_bank

* BIAS
xbias vdd vss ib_i ib_q vcm bias_gen

* CALIBRATION
xrep cal_chg cal_dis t0 t1 t2 t3 t4 vrep vth vdd vss cal_replica
xcmp vrep vth cal_strobe cal_cmp cal_cmpb vdd vss strongarm

* WIRE LOAD ESTIMATES
* star from the core to four banks and an amplifier input
cw_n0 n0 vss 300f
cw_n1 n1 vss 300f
cw_n2 n2 vss 300f
cw_n3 n3 vss 300f
* amplifier outputs to the banks of both paths and the pins
cw_oip i_outp vss 150f
cw_oin i_outn vss 150f
cw_oqp q_outp vss 150f
cw_oqn q_outn vss 150f
cw_lo0 lo0 vss 20f
cw_lo1 lo1 vss 20f
cw_lo2 lo2 vss 20f
cw_lo3 lo3 vss 20f
cw_vcm vcm vss 100f
cw_ibi ib_i vss 50f
cw_ibq ib_q vss 50f
cw_rep vrep vss 20f
cw_vth vth vss 20f
cw_t0 t0 vss 200f
cw_t1 t1 vss 200f
cw_t2 t2 vss 200f
cw_t3 t3 vss 200f
cw_t4 t4 vss 200f
cw_if0 if0 vss 100f
cw_if1 if1 vss 100f
cw_if2 if2 vss 100f
cw_if3 if3 vss 100f
.ends robin_quad
