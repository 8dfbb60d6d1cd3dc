noise: receiver noise figure estimate on the linear equivalent

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias vdd 0 ib_i ib_q vcm bias_gen

* ANTENNA EQUIVALENT
* each node sees the source and its switch as 4 (R_A + R_sw) of the node equation
* the source part alone is made noiseless in the second run
.param rsw=10
vant0 a0 0 dc {vdd/4} ac 1
vant1 a1 0 dc {vdd/4} ac 0
vant2 a2 0 dc {vdd/4} ac 0
vant3 a3 0 dc {vdd/4} ac 0
rs0 a0 s0 200
rs1 a1 s1 200
rs2 a2 s2 200
rs3 a3 s3 200
rw0 s0 n0 {4*rsw}
rw1 s1 n1 {4*rsw}
rw2 s2 n2 {4*rsw}
rw3 s3 n3 {4*rsw}

* CODES
* trim at the nominal code, IF code 15
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0
vif0 if0 0 {vdd}
vif1 if1 0 {vdd}
vif2 if2 0 {vdd}
vif3 if3 0 {vdd}

* AMPLIFIER HOLD
vhold amp_hold 0 0

* BASEBAND
.include $ROOT/cells/baseband.spice
xbb n0 n1 n2 n3 t0 t1 t2 t3 t4 if0 if1 if2 if3 i_outp i_outn q_outp q_outn i_outp i_outn q_outp q_outn
+ vcm ib_i ib_q amp_hold vdd vdd 0 baseband

* OUTPUT LOADS
clip i_outp 0 1p
clin i_outn 0 1p
clqp q_outp 0 1p
clqn q_outn 0 1p
rlip i_outp 0 100k
rlin i_outn 0 100k
rlqp q_outp 0 100k
rlqn q_outn 0 100k

* NOISE AT THE IF
* The switch quad is replaced by its linear equivalent, so folding from the LO
* harmonics is left out and the figure is an estimate.
.control
noise v(i_outp,i_outn) vant0 lin 1 10meg 10meg 1

* CONTRIBUTIONS
* every device's output noise, summed by block in the bench's post script
print all > noise_parts.txt

* SOURCE ALONE
* each run opens a plot of its own, so the first result is carried in a variable
let total = onoise_spectrum
set total_v = "$&total"
alter rs0 noisy=0
alter rs1 noisy=0
alter rs2 noisy=0
alter rs3 noisy=0
noise v(i_outp,i_outn) vant0 lin 1 10meg 10meg
let rest = onoise_spectrum
let total = $total_v
let source = total^2 - rest^2
if source > 0
  let nf_db = 10*log10(total^2/source)
  print nf_db
  let out_noise_nv = 1e9*total
  print out_noise_nv
else
  echo noise: the source adds no output noise, so no figure is printed
end
rusage time
.endc
.end
