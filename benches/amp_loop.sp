amp_loop: bb_amp loop gain and closed-loop gain in place

* SUPPLY
vsup vdd 0 {vdd}

* ANTENNA EQUIVALENT
vant0 a0 0 dc {vdd/4} ac 0
vant1 a1 0 dc {vdd/4} ac 0
vant2 a2 0 dc {vdd/4} ac 0
vant3 a3 0 dc {vdd/4} ac 0

* CODES
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0
vif0 if0 0 {vdd}
vif1 if1 0 {vdd}
vif2 if2 0 {vdd}
vif3 if3 0 {vdd}

* RECEIVER BASEBAND IN PLACE
* the loop probe's voltage and current injections are two analyses of one copy: with mismatch,
* two copies are two different circuits
.include $ROOT/cells/baseband.spice
.subckt loop_copy a0 a1 a2 a3 t0 t1 t2 t3 t4 if0 if1 if2 if3 oi_p oi_n op_i on_i oq_p oq_n op_q on_q vdd vss
vampi vdd vdd_i 0
vampq vdd vdd_q 0
xbias vdd vss ib_i ib_q vcm bias_gen
* 240 ohm stands for 4 (R_sw + R_A) of the node equation
ra0 a0 n0 240
ra1 a1 n1 240
ra2 a2 n2 240
ra3 a3 n3 240

* BASEBAND
* op_q is the Q amplifier's outn, and the probes sit between each output and its feedback net
xbb n0 n1 n2 n3 t0 t1 t2 t3 t4 if0 if1 if2 if3 oi_p oi_n oq_p oq_n op_i on_i op_q on_q
+ vcm ib_i ib_q amp_hold vdd_i vdd_q vss baseband
vhold amp_hold vss 0

* OUTPUT LOADS
clip op_i vss 1p
clin on_i vss 1p
clqp op_q vss 1p
clqn on_q vss 1p
rlip op_i vss 100k
rlin on_i vss 100k
rlqp op_q vss 100k
rlqn on_q vss 100k

.ends loop_copy

* COPY AND LOOP PROBES
xa a0 a1 a2 a3 t0 t1 t2 t3 t4 if0 if1 if2 if3 oi_pa oi_na opa_i ona_i oq_pa oq_na opa_q ona_q vdd 0 loop_copy
vpp_i opa_i oi_pa dc 0 ac 0
vpn_i ona_i oi_na dc 0 ac 0
vpp_q opa_q oq_pa dc 0 ac 0
vpn_q ona_q oq_na dc 0 ac 0
ipp_i 0 opa_i dc 0 ac 0
ipn_i 0 ona_i dc 0 ac 0
ipp_q 0 opa_q dc 0 ac 0
ipn_q 0 ona_q dc 0 ac 0

.control
set pm_worst = 1000
set cmpm_worst = 1000
set ugf_worst = 1e12
set gerr_worst = 0
set lag_worst = 0
set head_worst = 1000
set ia_worst = 0
set cm_worst = 0

foreach code 15 0
  if $code = 0
    alter vif0 dc=0
    alter vif1 dc=0
    alter vif2 dc=0
    alter vif3 dc=0
  end

* OPERATING POINT
  op
  let head_i = 1000*(v(vdd) - v(xa.xbb.xampi.tail) - @m.xa.xbb.xampi.xtail.msky130_fd_pr__pfet_01v8[vdsat])
  let head_q = 1000*(v(vdd) - v(xa.xbb.xampq.tail) - @m.xa.xbb.xampq.xtail.msky130_fd_pr__pfet_01v8[vdsat])
  let ia_i = 1000*abs(i(v.xa.vampi))
  let ia_q = 1000*abs(i(v.xa.vampq))
  let cm_i = 1000*abs((v(opa_i) + v(ona_i))/2 - v(xa.vcm))
  let cm_q = 1000*abs((v(opa_q) + v(ona_q))/2 - v(xa.vcm))
  echo bias code $code headroom_mv $&head_i $&head_q supply_ma $&ia_i $&ia_q out_cm_error_mv $&cm_i $&cm_q
  if cm_i > $cm_worst
    set cm_worst = "$&cm_i"
  end
  if cm_q > $cm_worst
    set cm_worst = "$&cm_q"
  end
  if head_i < $head_worst
    set head_worst = "$&head_i"
  end
  if head_q < $head_worst
    set head_worst = "$&head_q"
  end
  if ia_i > $ia_worst
    set ia_worst = "$&ia_i"
  end
  if ia_q > $ia_worst
    set ia_worst = "$&ia_q"
  end

* LOOP GAIN OF EACH AMPLIFIER, DIFFERENTIAL AND COMMON MODE
  foreach amp i q
    foreach sg -1 1
      alter vpp_$amp acmag=1
      alter vpn_$amp acmag=$sg
      ac dec 40 1e5 3e9
      let v1 = (v(opa_$amp) + $sg*v(ona_$amp))/2
      let i1 = (i(vpp_$amp) + $sg*i(vpn_$amp))/2
      set vplot = $curplot
      alter vpp_$amp acmag=0
      alter vpn_$amp acmag=0
      alter ipp_$amp acmag=1
      alter ipn_$amp acmag=$sg
      ac dec 40 1e5 3e9
      let v2 = (v(opa_$amp) + $sg*v(ona_$amp))/2
      let i2 = (i(vpp_$amp) + $sg*i(vpn_$amp))/2
      alter ipp_$amp acmag=0
      alter ipn_$amp acmag=0
      let tloop = -1/(1 - 1/(2*({$vplot}.i1*v2 - {$vplot}.v1*i2) + {$vplot}.v1 + i2))
      let tdb = db(tloop)
      let tph = 180/pi*cph(tloop)
      meas ac fc when tdb=0 fall=last
      meas ac phc find tph when tdb=0 fall=last
      let pm = 180 + phc
      echo loop code $code amp $amp sign $sg crossover_hz $&fc pm_deg $&pm
      if $sg = -1
        if pm < $pm_worst
          set pm_worst = "$&pm"
        end
        if fc < $ugf_worst
          set ugf_worst = "$&fc"
        end
      else
        if pm < $cmpm_worst
          set cmpm_worst = "$&pm"
        end
      end
    end
  end

* CLOSED LOOP
  alter vant0 acmag=0.5
  alter vant2 acmag=-0.5
  alter vant1 acmag=0.5
  alter vant3 acmag=-0.5
  ac dec 40 1e5 3e9
  alter vant0 acmag=0
  alter vant2 acmag=0
  alter vant1 acmag=0
  alter vant3 acmag=0
  let acl_i = (v(opa_i) - v(ona_i))/(v(xa.n0) - v(xa.n2))
  let acl_q = (v(ona_q) - v(opa_q))/(v(xa.n1) - v(xa.n3))
  foreach amp i q
    let gcl = mag(acl_$amp)
    let lag = -180 - 180/pi*cph(acl_$amp)
    meas ac g1m find gcl at=1e6
    meas ac g25 find gcl at=2.5e6
    meas ac l25 find lag at=2.5e6
    meas ac g5 find gcl at=5e6
    meas ac l5 find lag at=5e6
    meas ac g10 find gcl at=10e6
    meas ac l10 find lag at=10e6
    echo closed code $code amp $amp gain_1m $&g1m gain_2p5m $&g25 lag_2p5m $&l25 gain_5m $&g5 lag_5m $&l5 gain_10m $&g10 lag_10m $&l10
    let gerr = 100*abs(g1m/14 - 1)
    echo gain_error_pct_code$code = $&gerr
    if gerr > $gerr_worst
      set gerr_worst = "$&gerr"
    end
    if l10 > $lag_worst
      set lag_worst = "$&l10"
    end
  end
end

* FIGURES
let ugf_mhz = $ugf_worst/1e6
echo pm_deg = $pm_worst
echo cmfb_pm_deg = $cmpm_worst
echo gain_error_pct = $gerr_worst
echo tail_headroom_mv = $head_worst
echo ugf_mhz = $&ugf_mhz
echo phase_10m_deg = $lag_worst
echo supply_ma = $ia_worst
echo out_cm_error_mv = $cm_worst
rusage time
.endc
.end
