amp_alone: bb_amp by itself, loop gain and closed-loop gain with the banks' load at IF code 15

* SUPPLY AND BIAS
* 40 uA into ibias and vcm at vdd/4, the bias generator's values at tt
vsup vdd 0 {vdd}
ib ibias 0 40u
vcm vcm 0 {vdd/4}
vhold hold 0 0

* INPUTS
* 60 ohm from each node to a source at the outputs' common mode
vinp sp 0 dc {vdd/4} ac 0
vinn sn 0 dc {vdd/4} ac 0
rinp sp inp 60
rinn sn inn 60

* AMPLIFIER
xdut inp inn outp outn fbp fbn vcm ibias hold vdd 0 bb_amp

* LOOP PROBES
* between each output and its feedback pin
vpp fbp outp dc 0 ac 0
vpn fbn outn dc 0 ac 0
ipp 0 fbp dc 0 ac 0
ipn 0 fbn dc 0 ac 0

* LOADS
* about 480 ohm a side at code 15 from the banks, to the nodes' common mode, and the R_FI leads' 4 pF
rlp fbp lp 480
rln fbn ln 480
vlp lp 0 {vdd/4}
vln ln 0 {vdd/4}
clp fbp 0 4p
cln fbn 0 4p

.control
set pm_worst = 1000
set cmpm_worst = 1000

* OPERATING POINT
op
let supply_ma = 1000*abs(i(vsup))
let cm_mv = 1000*abs((v(fbp) + v(fbn))/2 - v(vcm))
echo supply_ma = $&supply_ma
echo out_cm_error_mv = $&cm_mv

* LOOP GAIN, DIFFERENTIAL AND COMMON MODE
foreach sg -1 1
  alter vpp acmag=1
  alter vpn acmag=$sg
  ac dec 40 1e5 3e9
  let v1 = (v(fbp) + $sg*v(fbn))/2
  let i1 = (i(vpp) + $sg*i(vpn))/2
  set vplot = $curplot
  alter vpp acmag=0
  alter vpn acmag=0
  alter ipp acmag=1
  alter ipn acmag=$sg
  ac dec 40 1e5 3e9
  let v2 = (v(fbp) + $sg*v(fbn))/2
  let i2 = (i(vpp) + $sg*i(vpn))/2
  alter ipp acmag=0
  alter ipn acmag=0
  let tloop = -1/(1 - 1/(2*({$vplot}.i1*v2 - {$vplot}.v1*i2) + {$vplot}.v1 + i2))
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac fc when tdb=0 fall=last
  meas ac phc find tph when tdb=0 fall=last
  let pm = 180 + phc
  echo loop sign $sg crossover_hz $&fc pm_deg $&pm
  if $sg = -1
    set pm_worst = "$&pm"
    let ugf_mhz = fc/1e6
    echo ugf_mhz = $&ugf_mhz
  else
    set cmpm_worst = "$&pm"
  end
end

* CLOSED LOOP
alter vinp acmag=0.5
alter vinn acmag=-0.5
ac dec 40 1e5 3e9
let acl = (v(fbp) - v(fbn))/(v(inp) - v(inn))
let gcl = mag(acl)
meas ac g1m find gcl at=1e6
let gerr = 100*abs(g1m/14 - 1)

* FIGURES
echo pm_deg = $pm_worst
echo cmfb_pm_deg = $cmpm_worst
echo gain_1m = $&g1m
echo gain_error_pct = $&gerr
rusage time
.endc
.end
