LO path with switch quad

.param flo=1g
.param per={1/flo}
.param edge=40p

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* LO PHASES
* 50% to 50% width is a quarter period
vlo0 lo0_src 0 pulse(0 {vdd} {0*per/4} {edge} {edge} {per/4-edge} {per})
vlo1 lo1_src 0 pulse(0 {vdd} {1*per/4} {edge} {edge} {per/4-edge} {per})
vlo2 lo2_src 0 pulse(0 {vdd} {2*per/4} {edge} {edge} {per/4-edge} {per})
vlo3 lo3_src 0 pulse(0 {vdd} {3*per/4} {edge} {edge} {per/4-edge} {per})
rlo0 lo0_src lo0 50
rlo1 lo1_src lo1 50
rlo2 lo2_src lo2 50
rlo3 lo3_src lo3 50

* LO CHANNELS
xlo0 lo0 ring3 ring1 ring0 g0 vdd vss lo_buffer
xlo1 lo1 ring0 ring2 ring1 g1 vdd vss lo_buffer
xlo2 lo2 ring1 ring3 ring2 g2 vdd vss lo_buffer
xlo3 lo3 ring2 ring0 ring3 g3 vdd vss lo_buffer

* WIRE LOADS
* gate wire about 200 um of met3 1 um wide, ring wire about 120 um of met2 to each neighbour side
cg0 g0 0 20f
cg1 g1 0 20f
cg2 g2 0 20f
cg3 g3 0 20f
cr0 ring0 0 20f
cr1 ring1 0 20f
cr2 ring2 0 20f
cr3 ring3 0 20f

* SWITCH QUAD
xsw rf g0 g1 g2 g3 n0 n1 n2 n3 vss switch_quad

* RF SOURCE AND PAD
vrf rf_src 0 {vdd/4}
rrf rf_src rf 50
cpad rf 0 0.5p

* BASEBAND NODES
vcm cm 0 {vdd/4}
rb0 cm n0 1meg
rb1 cm n1 1meg
rb2 cm n2 1meg
rb3 cm n3 1meg
cn0 n0 0 413p
cn1 n1 0 413p
cn2 n2 0 413p
cn3 n3 0 413p

* ANALYSIS
.param periods=24
.tran 1p {periods*per} 0 2p
.save v(g0) v(g1) v(g2) v(g3) i(vdd) v(vdd) v(period)

* PERIOD PROBE
vperiod period 0 {per}

* MEASUREMENTS
.control
run
let per = v(period)[0]
let supply = v(vdd)[0]
let half = supply / 2
let low = supply / 10
let high = supply * 9 / 10
let lead = per / 8
* window of the last three periods
let stop = length(time) - 1
let start = time[stop] - 3 * per
let finish = start + 3 * per
unlet iavg
meas tran iavg avg i(vdd) from=$&start to=$&finish
let gap_min = 1
let gap_max = -1
let pulse_min = 1
let edge_max = 0
set nexts = ( 1 2 3 0 )
foreach k 0 1 2 3
  let index = $k + 1
  set next = $nexts[$&index]
  unlet rise_t fall_t next_t up_t down_t
  meas tran rise_t when v(g$k)=half rise=1 td=$&start
  meas tran fall_t when v(g$k)=half fall=1 td=$&rise_t
  let from_t = fall_t - lead
  meas tran next_t when v(g$next)=half rise=1 td=$&from_t
  let from_t = rise_t - lead
  meas tran up_t trig v(g$k) val=$&low rise=1 td=$&from_t targ v(g$k) val=$&high rise=1 td=$&from_t
  let from_t = fall_t - lead
  meas tran down_t trig v(g$k) val=$&high fall=1 td=$&from_t targ v(g$k) val=$&low fall=1 td=$&from_t
  let pulse = fall_t - rise_t
  let gap = next_t - fall_t
  if gap < gap_min
    let gap_min = gap
  end
  if gap > gap_max
    let gap_max = gap
  end
  if pulse < pulse_min
    let pulse_min = pulse
  end
  if up_t > edge_max
    let edge_max = up_t
  end
  if down_t > edge_max
    let edge_max = down_t
  end
end
let gap_min_ps = gap_min * 1e12
let gap_max_ps = gap_max * 1e12
let pulse_min_ps = pulse_min * 1e12
let edge_max_ps = edge_max * 1e12
let power_mw = -iavg * supply * 1e3
echo gap_min_ps = $&gap_min_ps
echo gap_max_ps = $&gap_max_ps
echo pulse_min_ps = $&pulse_min_ps
echo edge_max_ps = $&edge_max_ps
echo power_mw = $&power_mw
rusage time
.endc
.end
