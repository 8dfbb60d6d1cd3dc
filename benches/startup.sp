startup: bias_gen and both bb_amp in place from a supply ramp

.param ramp=1u hold=0

* SUPPLY
* with hold=1 the supply is up from the start and .ic holds the outputs and the amplifier inputs at vdd
vsup vdd 0 pwl(0 {vdd*hold} {ramp} {vdd})
vbg vdd vdd_b 0
vampi vdd vdd_i 0
vampq vdd vdd_q 0

* BIAS
xbias vdd_b 0 ib_i ib_q vcm bias_gen
vmbi ib_ia ib_i 0
vmbq ib_qa ib_q 0

* ANTENNA EQUIVALENT
* 240 ohm stands for 4 (R_sw + R_A) of the node equation
vant a 0 {vdd/4}
ra0 a n0 240
ra1 a n1 240
ra2 a n2 240
ra3 a n3 240

* CODES
vt0 t0 0 pwl(0 {vdd*hold} {ramp} {vdd})
vt1 t1 0 0
vt2 t2 0 pwl(0 {vdd*hold} {ramp} {vdd})
vt3 t3 0 pwl(0 {vdd*hold} {ramp} {vdd})
vt4 t4 0 0
vif if 0 pwl(0 {vdd*hold} {ramp} {vdd})

* AMPLIFIER HOLD
* cal_sar's amp_hold: rst_n rises when the supply is up, and amp_hold falls on the third clock edge after it,
* two of the release synchroniser and HOLD_CYCLES = 1, so at most 93.75 ns later
.include $ROOT/cells/trim_driver.spice
vhold hold_logic 0 pwl(0 {vdd*hold} {ramp*(1-hold)+1n} {vdd} {ramp*(1-hold)+93.75n} {vdd} {ramp*(1-hold)+94.75n} 0)
xhold hold_logic amp_hold vdd 0 trim_driver

* BASEBAND AT IF CODE 15
.include $ROOT/cells/baseband.spice
xbb n0 n1 n2 n3 t0 t1 t2 t3 t4 if if if if i_outp i_outn q_outp q_outn i_outp i_outn q_outp q_outn
+ vcm ib_ia ib_qa amp_hold vdd_i vdd_q 0 baseband

* OUTPUT LOADS
clip i_outp 0 1p
clin i_outn 0 1p
clqp q_outp 0 1p
clqn q_outn 0 1p
rlip i_outp 0 100k
rlin i_outn 0 100k
rlqp q_outp 0 100k
rlqn q_outn 0 100k

* HELD STATE
.ic v(i_outp)={vdd*hold} v(i_outn)={vdd*hold} v(q_outp)={vdd*hold} v(q_outn)={vdd*hold}
.ic v(xbb.xampi.ga)={vdd*hold} v(xbb.xampi.gb)={vdd*hold} v(xbb.xampq.ga)={vdd*hold} v(xbb.xampq.gb)={vdd*hold}

.csparam ramp_time={ramp}
.csparam held={hold}

.control
let tend = ramp_time*(1 - held)
let tstop = tend + 30e-6
let tmax = 20e-9 + ramp_time/200
save vdd vcm i_outp i_outn q_outp q_outn xbb.xampi.ga xbb.xampi.gb xbb.xampq.ga xbb.xampq.gb vmbi#branch vmbq#branch vbg#branch xbias.st
tran $&tmax $&tstop 0 $&tmax

* SETTLING MEASURES
let ibi = abs(i(vmbi))
let ibq = abs(i(vmbq))
let ibi_end = ibi[length(ibi)-1]
let ibq_end = ibq[length(ibq)-1]
let erri = abs(ibi/ibi_end - 1)
let errq = abs(ibq/ibq_end - 1)
let cmi = abs((v(i_outp) + v(i_outn))/2 - v(vcm))
let cmq = abs((v(q_outp) + v(q_outn))/2 - v(vcm))
let incm = abs((v(xbb.xampi.ga) + v(xbb.xampi.gb) + v(xbb.xampq.ga) + v(xbb.xampq.gb))/4 - v(vcm))
let cmi_end = cmi[length(cmi)-1]
let cmq_end = cmq[length(cmq)-1]
let incm_end = 1000*incm[length(incm)-1]

let tset = tend
meas tran emax_i max erri from=$&tend to=$&tstop
if emax_i > 0.01
  meas tran tlast_i when erri=0.01 cross=last
  if tlast_i > tset
    let tset = tlast_i
  end
end
meas tran emax_q max errq from=$&tend to=$&tstop
if emax_q > 0.01
  meas tran tlast_q when errq=0.01 cross=last
  if tlast_q > tset
    let tset = tlast_q
  end
end
meas tran emax_ci max cmi from=$&tend to=$&tstop
if emax_ci > 0.03
  meas tran tlast_ci when cmi=0.03 cross=last
  if tlast_ci > tset
    let tset = tlast_ci
  end
end
meas tran emax_cq max cmq from=$&tend to=$&tstop
if emax_cq > 0.03
  meas tran tlast_cq when cmq=0.03 cross=last
  if tlast_cq > tset
    let tset = tlast_cq
  end
end
echo settle i_bias_end_ua $&ibi_end $&ibq_end out_cm_error_end_v $&cmi_end $&cmq_end input_cm_error_end_mv $&incm_end

* FIGURES
let settle_us = 1e6*(tset - tend)
if cmi_end > 0.03
  let settle_us = 1e6*(tstop - tend) + 1000
end
if cmq_end > 0.03
  let settle_us = 1e6*(tstop - tend) + 1000
end
* a reference stuck near zero also settles to its own final value, so it fails here
if ibi_end < 10e-6
  let settle_us = 1e6*(tstop - tend) + 1000
end
if ibq_end < 10e-6
  let settle_us = 1e6*(tstop - tend) + 1000
end
* the start-up must release: a kick device left on holds the core off its own operating point
let st = v(xbias.st)
let st_end = st[length(st)-1]
echo start-up node at the end $&st_end V
if st_end > 0.3
  let settle_us = 1e6*(tstop - tend) + 1000
end
let ibg = abs(i(vbg))
let pbias = 1000*vdd[length(vdd)-1]*(ibg[length(ibg)-1] + ibi_end + ibq_end)
echo settle_us = $&settle_us
echo bias_power_mw = $&pbias
rusage time
.endc
.end
