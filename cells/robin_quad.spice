.include mixer_core.spice
.include baseband.spice
.include bias_gen.spice
.include cal_replica.spice
.include strongarm.spice

.subckt robin_quad rf_in lo0 lo1 lo2 lo3 if0 if1 if2 if3 t0 t1 t2 t3 t4
+ cal_chg cal_dis cal_strobe cal_cmp i_outp i_outn q_outp q_outn vdd vdd_lo vss

* MIXER CORE
* own supply pin, so that the buffers' current at four times the LO rate stays off vdd
xmix rf_in lo0 lo1 lo2 lo3 n0 n1 n2 n3 vdd_lo vss mixer_core

* BASEBAND
* outputs tied to the feedback nets, which the loop bench keeps apart for its probes
xbb n0 n1 n2 n3 t0 t1 t2 t3 t4 if0 if1 if2 if3 i_outp i_outn q_outp q_outn
+ i_outp i_outn q_outp q_outn vcm ib_i ib_q vdd vdd vss baseband

* BIAS
xbias vdd vss ib_i ib_q vcm bias_gen

* CALIBRATION
xrep cal_chg cal_dis t0 t1 t2 t3 t4 vrep vth vdd vss cal_replica
xcmp vrep vth cal_strobe cal_cmp cal_cmpb vdd vss strongarm

* SUPPLY DECOUPLING
* 120 units of 21.4 um a supply, about 110 pF, put the resonance with a 1 nH bond near 0.5 GHz, below the LO.
* Half of each sits behind 3 ohm, about sqrt(L/C) of the bond and the decoupling, which takes the resonance's
* Q from about 15 to 4 and raises the rail's impedance at four times the LO from 0.37 to 0.69 ohm.
xdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 mult=60 m=60
xdec_damped vdd_damp vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 mult=60 m=60
xrdec vdd vdd_damp sky130_fd_pr__res_generic_po w=16 l=1
xdeclo vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 mult=60 m=60
xdeclo_damped vdd_lo_damp vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 mult=60 m=60
xrdeclo vdd_lo vdd_lo_damp sky130_fd_pr__res_generic_po w=16 l=1

* WIRE LOAD ESTIMATES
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
