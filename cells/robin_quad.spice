.include mixer_core.spice
.include baseband.spice
.include bias_gen.spice
.include cal_replica.spice
.include strongarm.spice

.subckt robin_quad rf_in lo0 lo1 lo2 lo3 if0 if1 if2 if3 t0 t1 t2 t3 t4
+ cal_chg cal_dis cal_strobe cal_cmp amp_hold i_outp i_outn q_outp q_outn vdd vdd_lo vss

* MIXER CORE
* own supply pin, so that the buffers' current at four times the LO rate stays off vdd
xmix rf_in lo0 lo1 lo2 lo3 n0 n1 n2 n3 vdd_lo vss mixer_core

* BASEBAND
* outputs tied to the feedback nets, which the loop bench keeps apart for its probes
xbb n0 n1 n2 n3 t0 t1 t2 t3 t4 if0 if1 if2 if3 i_outp i_outn q_outp q_outn
+ i_outp i_outn q_outp q_outn vcm ib_i ib_q amp_hold vdd vdd vss baseband

* BIAS
xbias vdd vss ib_i ib_q vcm bias_gen

* CALIBRATION
xrep cal_chg cal_dis t0 t1 t2 t3 t4 vrep vth vdd vss cal_replica
xcmp vrep vth cal_strobe cal_cmp cal_cmpb vdd vss strongarm

* SUPPLY DECOUPLING
* 120 units of 21.4 um a supply, about 110 pF, put the resonance with a 1 nH bond near 0.5 GHz, below the LO.
* A third of each sits behind about 9 ohm, which holds the resonance's peak near 11 ohm (27 undamped) and keeps
* the rail at 0.54 ohm at four times a 1 GHz LO (0.36 undamped, 0.73 with half behind the same resistance).
* The l=2.2 piece stands for the drawn contacts, which the kit's model leaves out: a row of 94 licons and
* 89 mcons at each end, 3.3 ohm at tt from the kit's 145 ohm a licon on poly and 9.3 ohm a mcon.
xdec vdd vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 m=80 mult=80
xdec_damped vdd_damp vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 m=40 mult=40
xrdec vdd vdd_dcon sky130_fd_pr__res_generic_po w=32 l=4
xrdec_con vdd_dcon vdd_damp sky130_fd_pr__res_generic_po w=32 l=2.2
xdeclo vdd_lo vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 m=80 mult=80
xdeclo_damped vdd_lo_damp vss sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4 m=40 mult=40
xrdeclo vdd_lo vdd_lo_dcon sky130_fd_pr__res_generic_po w=32 l=4
xrdeclo_con vdd_lo_dcon vdd_lo_damp sky130_fd_pr__res_generic_po w=32 l=2.2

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
cw_hold amp_hold vss 100f
.ends robin_quad
