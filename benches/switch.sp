switch quad on-resistance

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
* switch 0 on, the others off, 1 mA through it around VCM
vcm n0 0 {vdd/4}
irf 0 rf 1m
xdut rf vdd 0 0 0 n0 n1 n2 n3 vss switch_quad
rn1 n1 0 1meg
rn2 n2 0 1meg
rn3 n3 0 1meg

* MEASUREMENTS
.control
op
let rsw = (v(rf) - v(n0)) / 1m
echo rsw_ohm = $&rsw
rusage time
.endc
.end
